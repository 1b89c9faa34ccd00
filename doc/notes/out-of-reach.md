# Rows ready to be marked out of reach

A row is listed here once it has missed after three recorded attempts and an analysis of why. It stays on signoff/pending and is printed as unmet with its best figure until the steering side marks it out of reach in the locked limits. Rows with fewer attempts are not listed: their attempts are in the notes named on their pending lines.

## bank_cmrr (varbank configuration)

The drawn varactor-and-bank cell must reject the common mode of its tank nodes by at least 26 dB. The best figure that keeps tuning_cmrr met in the running oscillator is 13.61 dB at ss (17.00 dB at tt, 16.25 dB at ff), from the bank bench on the extracted cell (`signoff run signoff/varbank.toml`, 2026-12-21, extracted layout). The same figures came back from `signoff run --release signoff/varbank.toml` on a clone of commit 60933c3 (2026-12-21).

- **Analysis.** With vb1 and vb2 symmetric about vcm the same cell gives 40.07, 37.64 and 37.68 dB, so the balance of its two varactor pairs holds. The miss is the -20 mV skew of varbias. The running oscillator needs that skew to cancel the common-mode gain of its tank's second harmonic, and the cell meets the row only within about 5 mV of zero skew (oscillator note, The cell's rejection against the varbias offset).
- **Attempt 1.** A MIM from each core's tail to vss (2.9 pF, then 5.8 pF, with skew 0 and -5 mV): tuning_cmrr at ff fell to 14.9 to 16.6 dB.
- **Attempt 2.** A skew of -10 mV with no tail capacitor: bank_cmrr 19.98 dB at ss and tuning_cmrr 21.0 dB at ff.
- **Attempt 3.** The 5.8 pF MIM behind 30 ohm on each tail, skew 0 and -5 mV: tuning_cmrr at ff 21.4 and 23.1 dB, and 21.2 dB behind 100 ohm.

Meeting both rows needs the tank's second harmonic at ff cut to about a quarter, which is a change to the oscillator cores or to the tail current that the bias leaf sets at ff, not to the bank.
