.subckt divider vdd vss en rst_n inp inn fb ib_div1 ib_div2 ib_div3

* CML RESET
* Stage 2 takes its clock through coupling capacitors, and a div2 held at one level through reset
* charged them apart, so stage 2 missed its first div2 edges after the release. The switch holds
* div2p and div2n together in reset to keep them charged alike.
xreset_driver rst_n vss vss vdd vdd reset sky130_fd_sc_hd__inv_1
xbalance div2p rst_n div2n vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 mult=1 m=1

* CML STAGES
* Reset holds outp low in each stage. Stage 2 drives div4 from its outn, so that div4 is high in
* reset. div2 settles low after the release, and the first div4 rise comes on the fourth falling
* input edge after it.
xstage1 vdd vss en reset inp inn div2p div2n ib_div1 cml_div2
xstage2 vdd vss en reset div2p div2n div4n div4p ib_div2 cml_div2

* CML TO CMOS
xconvert vdd vss en div4p div4n div4 cml2cmos

* CMOS STAGES
* Every stage is 1 in reset. Stage 4 counts on the falls of div8, so fb first rises on the seventh
* div4 rise after the release, 28 input cycles in. The release path and the divider's own delay
* add about 1.3 ns, which brings that rise near the next reference edge. With stage 4 on the
* rises of div8 it came 1.2 to 2.2 ns after that edge (whole-core wake run, 2026-12-22).
xstage3 vdd vss rst_n div4 div8 cmos_div2
xinvert8 div8 vss vss vdd vdd div8_n sky130_fd_sc_hd__inv_1
xstage4 vdd vss rst_n div8_n div16 cmos_div2
xoutput vdd vss rst_n div16 fb divider_output

* SPARE BIAS INPUT
* Two CML stages are enough at every corner, so the third bias current ends in a
* diode to keep the bias block's mirror in saturation.
xspare ib_div3 ib_div3 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.3 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1

* WIRE LOADS
cwire_reset reset vss 5f
cwire_div2p div2p vss 4f
cwire_div2n div2n vss 4f
cwire_div4p div4p vss 4f
cwire_div4n div4n vss 4f
cwire_div4 div4 vss 3f
cwire_div8 div8 vss 3f
cwire_div8_n div8_n vss 2f
cwire_div16 div16 vss 3f
.ends divider

* The settling run clocks this part from its behavioural oscillator, so that the detector
* sees the divider's own fb edge there too.
.subckt divider_output vdd vss rst_n div16 fb
xstage5 vdd vss rst_n div16 div32 cmos_div2

* FB DRIVER
* The last flip-flop alone gave a 270 ps edge into the fb wire, and the detector's delay
* followed it.
xfbdrive div32 vss vss vdd vdd fb sky130_fd_sc_hd__buf_2

* WIRE LOADS
cwire_div32 div32 vss 2f
cwire_fb fb vss 10f
.ends divider_output
