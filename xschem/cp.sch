v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ENABLE AND CODE} -1560 -880 0 0 0.3 0.3 {}
T {SWITCH DRIVERS} -1580 -540 0 0 0.3 0.3 {}
T {STEERED TAILS} -240 -1020 0 0 0.3 0.3 {}
T {SWITCH HIGH LEVEL} 1040 -1020 0 0 0.3 0.3 {}
T {INPUT MIRROR AND CMFB BIAS} 1360 -520 0 0 0.3 0.3 {}
T {REPLICA FOR THE TOP SOURCES} 1040 -20 0 0 0.3 0.3 {}
T {COMMON-MODE FEEDBACK} 1040 460 0 0 0.3 0.3 {}
T {saturated, so each switch is the
tail cascode and the tail node stays
put when the tail is steered;
L = 0.35 um against drain-induced shift} 130 -130 0 0 0.2 0.2 {}
T {(code + 1) x 50 uA in 2 um fingers,
twice the width of the first cut
for 0.15 V of overdrive} -560 40 0 0 0.2 0.2 {}
T {code switches, triode} -420 190 0 0 0.2 0.2 {}
T {3 uA as at 1/1 um, but its noise
reaches the line through the regulator,
so the area keeps its flicker down} -120 -420 0 0 0.2 0.2 {}
T {3 uA as at 1/1 um, but its noise
reaches the line through the regulator,
so the area keeps its flicker down} 920 -420 0 0 0.2 0.2 {}
T {7/8 of the tail current, LVT and
224 um for headroom at ss and 1.71 V} 220 -760 0 0 0.2 0.2 {}
T {regulated cascode, 448 um so it stays
saturated at vcm + 0.28 V and 1.71 V} 220 -540 0 0 0.2 0.2 {}
T {holds top_p one Vsg below vdd, wide
so the Vsg is small and the cascode
keeps room at the high line} -400 -700 0 0 0.2 0.2 {}
T {CMFB trim, 1/8 of
the current plus mismatch} 340 -840 0 0 0.2 0.2 {}
T {200 uA carries the gate charge
of the four switches} 1120 -860 0 0 0.2 0.2 {}
T {switch replica at the
density of code 3} 1120 -620 0 0 0.2 0.2 {}
T {tail node about 0.4 V} 1120 -510 0 0 0.2 0.2 {}
T {4 pF across each edge} 1180 -760 0 0 0.2 0.2 {}
T {switch replica, puts the input
at the drain voltage of the tails} 1460 -320 0 0 0.2 0.2 {}
T {matches the code switches} 1460 -70 0 0 0.2 0.2 {}
T {12.5 uA a branch, biased whenever
the bias cell runs, en or not} 1740 -330 0 0 0.2 0.2 {}
T {eighth-scale copy of the tail} 1060 440 0 0 0.2 0.2 {}
T {triode pairs sum the lines, 1 um / 3 um with
their drains near 0.19 V, where the lower
line's approach to saturation offsets the
mobility loss; linear within 4 mV over
vd = +/-0.56 V at every corner and code} 1580 860 0 0 0.2 0.2 {}
T {1 pF, common mode within 5 mV
about 150 ns after a 50 mV step} 1600 690 0 0 0.2 0.2 {}
T {cascodes on both sides hold the two
input drains at one voltage; the error
at vd = 0 stays under 0.6 mV} 1600 500 0 0 0.2 0.2 {}
T {16 um / 2 um as the replica diode,
long for output resistance} 1600 760 0 0 0.2 0.2 {}
T {14 k on 12.5 uA from the V/R cell
puts every triode drain near 0.18 V} 1760 0 0 0 0.2 0.2 {}
T {1/8 of the mirror's W/L,
so each mirror device
keeps about 0.2 V} 660 740 0 0 0.2 0.2 {}
T {small diode puts the
input drains near 0.3 V} 880 760 0 0 0.2 0.2 {}
C {iopin.sym} -1700 -1100 0 1 {name=p1 lab=vdd}
C {iopin.sym} -1700 1000 0 1 {name=p2 lab=vss}
C {ipin.sym} -1700 -700 0 0 {name=p3 lab=en}
C {ipin.sym} -1700 -300 0 0 {name=p4 lab=up}
C {ipin.sym} -1700 -240 0 0 {name=p5 lab=upb}
C {ipin.sym} -1700 -180 0 0 {name=p6 lab=dn}
C {ipin.sym} -1700 -120 0 0 {name=p7 lab=dnb}
C {ipin.sym} -1700 400 0 0 {name=p8 lab=icp0}
C {ipin.sym} -1700 500 0 0 {name=p9 lab=icp1}
C {ipin.sym} -1700 600 0 0 {name=p10 lab=icp2}
C {ipin.sym} -1700 800 0 0 {name=p11 lab=ib_cp}
C {ipin.sym} -1700 860 0 0 {name=p12 lab=vcm}
C {iopin.sym} 1900 -420 0 0 {name=p13 lab=vctp}
C {iopin.sym} 1900 -360 0 0 {name=p14 lab=vctn}
N -1700 -1100 1900 -1100 {lab=vdd}
N -1700 1000 1900 1000 {lab=vss}
N -1700 -700 -1560 -700 {lab=en}
N -1560 -760 -1560 -700 {lab=en}
N -1560 -700 -1560 -640 {lab=en}
N -1560 -760 -1520 -760 {lab=en}
N -1560 -640 -1520 -640 {lab=en}
N -1480 -790 -1480 -1100 {lab=vdd}
N -1480 -760 -1450 -760 {lab=vdd}
N -1450 -760 -1450 -1100 {lab=vdd}
N -1480 -730 -1480 -700 {lab=en_n}
N -1480 -700 -1480 -670 {lab=en_n}
N -1480 -700 -1420 -700 {lab=en_n}
C {sky130_fd_pr/pfet_01v8.sym} -1500 -760 0 0 {name=Men_p W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1500 -640 0 0 {name=Men_n W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1420 -700 2 0 {name=l1 lab=en_n}
C {lab_pin.sym} -1480 -610 0 0 {name=l2 lab=vss}
C {lab_pin.sym} -1480 -640 2 0 {name=l3 lab=vss}
N -1700 400 -1360 400 {lab=icp0}
N -1700 500 -1360 500 {lab=icp1}
N -1700 600 -1360 600 {lab=icp2}
C {sky130_stdcells/and2_1.sym} -1300 420 0 0 {name=xcode0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/and2_1.sym} -1300 520 0 0 {name=xcode1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/and2_1.sym} -1300 620 0 0 {name=xcode2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -1360 440 0 0 {name=l4 lab=en}
C {lab_pin.sym} -1360 540 0 0 {name=l5 lab=en}
C {lab_pin.sym} -1360 640 0 0 {name=l6 lab=en}
C {lab_pin.sym} -1240 420 2 0 {name=l7 lab=on0}
C {lab_pin.sym} -1240 520 2 0 {name=l8 lab=on1}
C {lab_pin.sym} -1240 620 2 0 {name=l9 lab=on2}
T {a code bit counts only while enabled} -1400 680 0 0 0.2 0.2 {}
N -1200 -1100 -1200 -440 {lab=vdd}
N -1540 -440 -520 -440 {lab=vdd}
N -1540 -80 -330 -80 {lab=vss}
C {lab_pin.sym} -330 -80 2 0 {name=l11 lab=vss}
T {pre-inverters 2 um / 1 um,
a light load on the detector} -1580 -60 0 0 0.2 0.2 {}
T {drivers pull up through 16 um of LVT from vsw
and down through 0.5 um, so the rising gate
leads and the falling gate lags (make before break)} -1580 -10 0 0 0.2 0.2 {}
N -1620 -210 -1600 -210 {lab=up}
N -1600 -260 -1600 -160 {lab=up}
N -1600 -260 -1580 -260 {lab=up}
N -1600 -160 -1580 -160 {lab=up}
N -1540 -290 -1540 -440 {lab=vdd}
N -1540 -260 -1510 -260 {lab=vdd}
N -1510 -260 -1510 -320 {lab=vdd}
N -1510 -320 -1540 -320 {lab=vdd}
N -1540 -230 -1540 -190 {lab=up_n}
N -1540 -210 -1510 -210 {lab=up_n}
N -1510 -210 -1480 -210 {lab=up_n}
N -1480 -260 -1480 -160 {lab=up_n}
N -1480 -260 -1460 -260 {lab=up_n}
N -1480 -160 -1460 -160 {lab=up_n}
N -1540 -130 -1540 -80 {lab=vss}
N -1540 -160 -1510 -160 {lab=vss}
N -1510 -160 -1510 -80 {lab=vss}
N -1420 -290 -1420 -330 {lab=vsw}
N -1420 -260 -1390 -260 {lab=vsw}
N -1390 -260 -1390 -320 {lab=vsw}
N -1390 -320 -1420 -320 {lab=vsw}
N -1420 -230 -1420 -190 {lab=g_up}
N -1420 -210 -1370 -210 {lab=g_up}
N -1420 -130 -1420 -80 {lab=vss}
N -1420 -160 -1390 -160 {lab=vss}
N -1390 -160 -1390 -80 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -1560 -260 0 0 {name=Mpre_up_p W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1560 -160 0 0 {name=Mpre_up_n W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1440 -260 0 0 {name=Mdrv_up_p W=16 L=0.35 nf=4 mult=1 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1440 -160 0 0 {name=Mdrv_up_n W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1620 -210 0 0 {name=l200 lab=up}
C {lab_wire.sym} -1510 -210 0 0 {name=l201 lab=up_n}
C {lab_pin.sym} -1420 -330 0 0 {name=l202 lab=vsw}
C {lab_pin.sym} -1370 -210 2 0 {name=l203 lab=g_up}
N -1280 -210 -1260 -210 {lab=upb}
N -1260 -260 -1260 -160 {lab=upb}
N -1260 -260 -1240 -260 {lab=upb}
N -1260 -160 -1240 -160 {lab=upb}
N -1200 -290 -1200 -440 {lab=vdd}
N -1200 -260 -1170 -260 {lab=vdd}
N -1170 -260 -1170 -320 {lab=vdd}
N -1170 -320 -1200 -320 {lab=vdd}
N -1200 -230 -1200 -190 {lab=upb_n}
N -1200 -210 -1170 -210 {lab=upb_n}
N -1170 -210 -1140 -210 {lab=upb_n}
N -1140 -260 -1140 -160 {lab=upb_n}
N -1140 -260 -1120 -260 {lab=upb_n}
N -1140 -160 -1120 -160 {lab=upb_n}
N -1200 -130 -1200 -80 {lab=vss}
N -1200 -160 -1170 -160 {lab=vss}
N -1170 -160 -1170 -80 {lab=vss}
N -1080 -290 -1080 -330 {lab=vsw}
N -1080 -260 -1050 -260 {lab=vsw}
N -1050 -260 -1050 -320 {lab=vsw}
N -1050 -320 -1080 -320 {lab=vsw}
N -1080 -230 -1080 -190 {lab=g_upb}
N -1080 -210 -1030 -210 {lab=g_upb}
N -1080 -130 -1080 -80 {lab=vss}
N -1080 -160 -1050 -160 {lab=vss}
N -1050 -160 -1050 -80 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -1220 -260 0 0 {name=Mpre_upb_p W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1220 -160 0 0 {name=Mpre_upb_n W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1100 -260 0 0 {name=Mdrv_upb_p W=16 L=0.35 nf=4 mult=1 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1100 -160 0 0 {name=Mdrv_upb_n W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1280 -210 0 0 {name=l210 lab=upb}
C {lab_wire.sym} -1170 -210 0 0 {name=l211 lab=upb_n}
C {lab_pin.sym} -1080 -330 0 0 {name=l212 lab=vsw}
C {lab_pin.sym} -1030 -210 2 0 {name=l213 lab=g_upb}
N -940 -210 -920 -210 {lab=dn}
N -920 -260 -920 -160 {lab=dn}
N -920 -260 -900 -260 {lab=dn}
N -920 -160 -900 -160 {lab=dn}
N -860 -290 -860 -440 {lab=vdd}
N -860 -260 -830 -260 {lab=vdd}
N -830 -260 -830 -320 {lab=vdd}
N -830 -320 -860 -320 {lab=vdd}
N -860 -230 -860 -190 {lab=dn_n}
N -860 -210 -830 -210 {lab=dn_n}
N -830 -210 -800 -210 {lab=dn_n}
N -800 -260 -800 -160 {lab=dn_n}
N -800 -260 -780 -260 {lab=dn_n}
N -800 -160 -780 -160 {lab=dn_n}
N -860 -130 -860 -80 {lab=vss}
N -860 -160 -830 -160 {lab=vss}
N -830 -160 -830 -80 {lab=vss}
N -740 -290 -740 -330 {lab=vsw}
N -740 -260 -710 -260 {lab=vsw}
N -710 -260 -710 -320 {lab=vsw}
N -710 -320 -740 -320 {lab=vsw}
N -740 -230 -740 -190 {lab=g_dn}
N -740 -210 -690 -210 {lab=g_dn}
N -740 -130 -740 -80 {lab=vss}
N -740 -160 -710 -160 {lab=vss}
N -710 -160 -710 -80 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -880 -260 0 0 {name=Mpre_dn_p W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -880 -160 0 0 {name=Mpre_dn_n W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -760 -260 0 0 {name=Mdrv_dn_p W=16 L=0.35 nf=4 mult=1 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -760 -160 0 0 {name=Mdrv_dn_n W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -940 -210 0 0 {name=l220 lab=dn}
C {lab_wire.sym} -830 -210 0 0 {name=l221 lab=dn_n}
C {lab_pin.sym} -740 -330 0 0 {name=l222 lab=vsw}
C {lab_pin.sym} -690 -210 2 0 {name=l223 lab=g_dn}
N -600 -210 -580 -210 {lab=dnb}
N -580 -260 -580 -160 {lab=dnb}
N -580 -260 -560 -260 {lab=dnb}
N -580 -160 -560 -160 {lab=dnb}
N -520 -290 -520 -440 {lab=vdd}
N -520 -260 -490 -260 {lab=vdd}
N -490 -260 -490 -320 {lab=vdd}
N -490 -320 -520 -320 {lab=vdd}
N -520 -230 -520 -190 {lab=dnb_n}
N -520 -210 -490 -210 {lab=dnb_n}
N -490 -210 -460 -210 {lab=dnb_n}
N -460 -260 -460 -160 {lab=dnb_n}
N -460 -260 -440 -260 {lab=dnb_n}
N -460 -160 -440 -160 {lab=dnb_n}
N -520 -130 -520 -80 {lab=vss}
N -520 -160 -490 -160 {lab=vss}
N -490 -160 -490 -80 {lab=vss}
N -400 -290 -400 -330 {lab=vsw}
N -400 -260 -370 -260 {lab=vsw}
N -370 -260 -370 -320 {lab=vsw}
N -370 -320 -400 -320 {lab=vsw}
N -400 -230 -400 -190 {lab=g_dnb}
N -400 -210 -350 -210 {lab=g_dnb}
N -400 -130 -400 -80 {lab=vss}
N -400 -160 -370 -160 {lab=vss}
N -370 -160 -370 -80 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -540 -260 0 0 {name=Mpre_dnb_p W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -540 -160 0 0 {name=Mpre_dnb_n W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -420 -260 0 0 {name=Mdrv_dnb_p W=16 L=0.35 nf=4 mult=1 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -420 -160 0 0 {name=Mdrv_dnb_n W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -600 -210 0 0 {name=l230 lab=dnb}
C {lab_wire.sym} -490 -210 0 0 {name=l231 lab=dnb_n}
C {lab_pin.sym} -400 -330 0 0 {name=l232 lab=vsw}
C {lab_pin.sym} -350 -210 2 0 {name=l233 lab=g_dnb}
N 200 -710 200 -1100 {lab=vdd}
N 200 -650 200 -620 {lab=top_p}
N 200 -620 200 -600 {lab=top_p}
N 200 -600 200 -550 {lab=top_p}
N 200 -490 200 -420 {lab=vctp}
N -80 -620 200 -620 {lab=top_p}
N -120 -650 -120 -1100 {lab=vdd}
N -120 -590 -120 -520 {lab=pcasc_p}
N -120 -520 -120 -490 {lab=pcasc_p}
N -120 -520 160 -520 {lab=pcasc_p}
N 320 -790 320 -1100 {lab=vdd}
N 320 -730 320 -690 {lab=trim_p}
N 320 -630 320 -600 {lab=top_p}
N 320 -600 200 -600 {lab=top_p}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 180 -680 0 0 {name=Mtop_p W=224 L=1 nf=112 mult=1 ad=32.48 as=33.06 pd=256.48 ps=261.06 nrd=0.0013 nrs=0.0013 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 160 -680 0 0 {name=l20 lab=top_bias}
C {lab_pin.sym} 200 -680 2 0 {name=l21 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 180 -520 0 0 {name=Mcasc_p W=448 L=0.5 nf=112 mult=1 ad=64.96 as=66.12 pd=480.48 ps=489.06 nrd=0.00065 nrs=0.00065 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 200 -520 2 0 {name=l22 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -100 -620 0 1 {name=Mreg_p W=64 L=1 nf=8 mult=1 ad=9.28 as=11.6 pd=66.32 ps=82.9 nrd=0.00453 nrs=0.00453 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -120 -620 0 0 {name=l23 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -140 -460 0 0 {name=Mreg_sink_p W=2.5 L=4 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -160 -460 0 0 {name=l24 lab=ib_cp}
C {lab_pin.sym} -120 -430 0 0 {name=l25 lab=reg_s}
C {lab_pin.sym} -120 -460 2 0 {name=l26 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -760 0 0 {name=Mtrim_p W=8 L=1 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 -760 0 0 {name=l27 lab=cmfb}
C {lab_pin.sym} 320 -760 2 0 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 -660 0 0 {name=Mtrim_sw_p W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -660 0 0 {name=l29 lab=en_n}
C {lab_pin.sym} 320 -660 2 0 {name=l30 lab=vdd}
N 800 -710 800 -1100 {lab=vdd}
N 800 -650 800 -620 {lab=top_n}
N 800 -620 800 -600 {lab=top_n}
N 800 -600 800 -550 {lab=top_n}
N 800 -490 800 -460 {lab=vctn}
N 800 -620 880 -620 {lab=top_n}
N 920 -650 920 -1100 {lab=vdd}
N 920 -590 920 -520 {lab=pcasc_n}
N 920 -520 920 -490 {lab=pcasc_n}
N 920 -520 840 -520 {lab=pcasc_n}
N 680 -790 680 -1100 {lab=vdd}
N 680 -730 680 -690 {lab=trim_n}
N 680 -630 680 -600 {lab=top_n}
N 680 -600 800 -600 {lab=top_n}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 820 -680 0 1 {name=Mtop_n W=224 L=1 nf=112 mult=1 ad=32.48 as=33.06 pd=256.48 ps=261.06 nrd=0.0013 nrs=0.0013 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 840 -680 2 0 {name=l31 lab=top_bias}
C {lab_pin.sym} 800 -680 0 0 {name=l32 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 820 -520 0 1 {name=Mcasc_n W=448 L=0.5 nf=112 mult=1 ad=64.96 as=66.12 pd=480.48 ps=489.06 nrd=0.00065 nrs=0.00065 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 -520 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 800 -460 0 0 {name=l34 lab=vctn}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -620 0 0 {name=Mreg_n W=64 L=1 nf=8 mult=1 ad=9.28 as=11.6 pd=66.32 ps=82.9 nrd=0.00453 nrs=0.00453 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -620 2 0 {name=l35 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 -460 0 0 {name=Mreg_sink_n W=2.5 L=4 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 -460 0 0 {name=l36 lab=ib_cp}
C {lab_pin.sym} 920 -430 2 0 {name=l37 lab=reg_s}
C {lab_pin.sym} 920 -460 2 0 {name=l38 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -760 0 1 {name=Mtrim_n W=8 L=1 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 -760 2 0 {name=l39 lab=cmfb}
C {lab_pin.sym} 680 -760 0 0 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 700 -660 0 1 {name=Mtrim_sw_n W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -660 2 0 {name=l41 lab=en_n}
C {lab_pin.sym} 680 -660 0 0 {name=l42 lab=vdd}
N -60 -230 -60 -420 {lab=vctp}
N 560 -230 560 -420 {lab=vctp}
N -60 -420 200 -420 {lab=vctp}
N 200 -420 560 -420 {lab=vctp}
N 60 -230 60 -320 {lab=vctn}
N 440 -230 440 -320 {lab=vctn}
N 60 -320 250 -320 {lab=vctn}
N 250 -320 440 -320 {lab=vctn}
C {lab_wire.sym} 250 -320 0 0 {name=l43 lab=vctn}
C {lab_wire.sym} 200 -420 0 0 {name=l164 lab=vctp}
C {lab_wire.sym} 200 -600 0 0 {name=l165 lab=top_p}
C {lab_wire.sym} 800 -600 0 0 {name=l166 lab=top_n}
C {lab_wire.sym} 0 -140 0 0 {name=l167 lab=tail_up}
C {lab_wire.sym} 500 -140 0 0 {name=l168 lab=tail_dn}
C {lab_wire.sym} -120 -520 0 0 {name=l169 lab=pcasc_p}
C {lab_wire.sym} 920 -520 0 0 {name=l170 lab=pcasc_n}
N -60 -170 -60 -140 {lab=tail_up}
N 60 -170 60 -140 {lab=tail_up}
N -60 -140 0 -140 {lab=tail_up}
N 0 -140 60 -140 {lab=tail_up}
N 0 -140 0 0 {lab=tail_up}
N 440 -170 440 -140 {lab=tail_dn}
N 560 -170 560 -140 {lab=tail_dn}
N 440 -140 500 -140 {lab=tail_dn}
N 500 -140 560 -140 {lab=tail_dn}
N 500 -140 500 0 {lab=tail_dn}
C {sky130_fd_pr/nfet_01v8.sym} -80 -200 0 0 {name=Msw_upb W=32 L=0.35 nf=16 mult=1 ad=4.64 as=5.22 pd=36.64 ps=41.22 nrd=0.0091 nrs=0.0091 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -100 -200 0 0 {name=l44 lab=g_upb}
C {lab_pin.sym} -60 -200 2 0 {name=l45 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 80 -200 0 1 {name=Msw_up W=32 L=0.35 nf=16 mult=1 ad=4.64 as=5.22 pd=36.64 ps=41.22 nrd=0.0091 nrs=0.0091 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 100 -200 2 0 {name=l46 lab=g_up}
C {lab_pin.sym} 60 -200 0 0 {name=l47 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 420 -200 0 0 {name=Msw_dnb W=32 L=0.35 nf=16 mult=1 ad=4.64 as=5.22 pd=36.64 ps=41.22 nrd=0.0091 nrs=0.0091 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 -200 0 0 {name=l48 lab=g_dnb}
C {lab_pin.sym} 440 -200 2 0 {name=l49 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 580 -200 0 1 {name=Msw_dn W=32 L=0.35 nf=16 mult=1 ad=4.64 as=5.22 pd=36.64 ps=41.22 nrd=0.0091 nrs=0.0091 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 -200 2 0 {name=l50 lab=g_dn}
C {lab_pin.sym} 560 -200 0 0 {name=l51 lab=vss}
N -200 0 100 0 {lab=tail_up}
N -200 30 -200 0 {lab=tail_up}
N -100 30 -100 0 {lab=tail_up}
N 0 30 0 0 {lab=tail_up}
N 100 30 100 0 {lab=tail_up}
N -200 90 -200 170 {lab=tail_up_s0}
N -100 90 -100 170 {lab=tail_up_s1}
N 0 90 0 170 {lab=tail_up_s2}
N 100 90 100 170 {lab=tail_up_s3}
N -200 230 -200 1000 {lab=vss}
N -100 230 -100 1000 {lab=vss}
N 0 230 0 1000 {lab=vss}
N 100 230 100 1000 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -220 60 0 0 {name=Mtail_up0 W=16 L=1 nf=8 mult=1 ad=2.32 as=2.9 pd=18.32 ps=22.9 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -120 60 0 0 {name=Mtail_up1 W=16 L=1 nf=8 mult=1 ad=2.32 as=2.9 pd=18.32 ps=22.9 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -20 60 0 0 {name=Mtail_up2 W=32 L=1 nf=16 mult=1 ad=4.64 as=5.22 pd=36.64 ps=41.22 nrd=0.0091 nrs=0.0091 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 80 60 0 0 {name=Mtail_up3 W=64 L=1 nf=32 mult=1 ad=9.28 as=9.86 pd=73.28 ps=77.86 nrd=0.00453 nrs=0.00453 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -240 60 0 0 {name=l52 lab=ib_cp}
C {lab_pin.sym} -140 60 0 0 {name=l53 lab=ib_cp}
C {lab_pin.sym} -40 60 0 0 {name=l54 lab=ib_cp}
C {lab_pin.sym} 60 60 0 0 {name=l55 lab=ib_cp}
C {lab_pin.sym} -200 60 2 0 {name=l56 lab=vss}
C {lab_pin.sym} -100 60 2 0 {name=l57 lab=vss}
C {lab_pin.sym} 0 60 2 0 {name=l58 lab=vss}
C {lab_pin.sym} 100 60 2 0 {name=l59 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -220 200 0 0 {name=Mtail_up_sw0 W=8 L=0.15 nf=4 mult=1 ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -120 200 0 0 {name=Mtail_up_sw1 W=8 L=0.15 nf=4 mult=1 ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -20 200 0 0 {name=Mtail_up_sw2 W=16 L=0.15 nf=8 mult=1 ad=2.32 as=2.9 pd=18.32 ps=22.9 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 80 200 0 0 {name=Mtail_up_sw3 W=32 L=0.15 nf=16 mult=1 ad=4.64 as=5.22 pd=36.64 ps=41.22 nrd=0.0091 nrs=0.0091 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -240 200 0 0 {name=l60 lab=en}
C {lab_pin.sym} -140 200 0 0 {name=l61 lab=on0}
C {lab_pin.sym} -40 200 0 0 {name=l62 lab=on1}
C {lab_pin.sym} 60 200 0 0 {name=l63 lab=on2}
C {lab_pin.sym} -200 200 2 0 {name=l64 lab=vss}
C {lab_pin.sym} -100 200 2 0 {name=l65 lab=vss}
C {lab_pin.sym} 0 200 2 0 {name=l66 lab=vss}
C {lab_pin.sym} 100 200 2 0 {name=l67 lab=vss}
N 300 0 600 0 {lab=tail_dn}
N 300 30 300 0 {lab=tail_dn}
N 400 30 400 0 {lab=tail_dn}
N 500 30 500 0 {lab=tail_dn}
N 600 30 600 0 {lab=tail_dn}
N 300 90 300 170 {lab=tail_dn_s0}
N 400 90 400 170 {lab=tail_dn_s1}
N 500 90 500 170 {lab=tail_dn_s2}
N 600 90 600 170 {lab=tail_dn_s3}
N 300 230 300 1000 {lab=vss}
N 400 230 400 1000 {lab=vss}
N 500 230 500 1000 {lab=vss}
N 600 230 600 1000 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 280 60 0 0 {name=Mtail_dn0 W=16 L=1 nf=8 mult=1 ad=2.32 as=2.9 pd=18.32 ps=22.9 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 380 60 0 0 {name=Mtail_dn1 W=16 L=1 nf=8 mult=1 ad=2.32 as=2.9 pd=18.32 ps=22.9 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 480 60 0 0 {name=Mtail_dn2 W=32 L=1 nf=16 mult=1 ad=4.64 as=5.22 pd=36.64 ps=41.22 nrd=0.0091 nrs=0.0091 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 580 60 0 0 {name=Mtail_dn3 W=64 L=1 nf=32 mult=1 ad=9.28 as=9.86 pd=73.28 ps=77.86 nrd=0.00453 nrs=0.00453 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 60 0 0 {name=l68 lab=ib_cp}
C {lab_pin.sym} 360 60 0 0 {name=l69 lab=ib_cp}
C {lab_pin.sym} 460 60 0 0 {name=l70 lab=ib_cp}
C {lab_pin.sym} 560 60 0 0 {name=l71 lab=ib_cp}
C {lab_pin.sym} 300 60 2 0 {name=l72 lab=vss}
C {lab_pin.sym} 400 60 2 0 {name=l73 lab=vss}
C {lab_pin.sym} 500 60 2 0 {name=l74 lab=vss}
C {lab_pin.sym} 600 60 2 0 {name=l75 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 280 200 0 0 {name=Mtail_dn_sw0 W=8 L=0.15 nf=4 mult=1 ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 380 200 0 0 {name=Mtail_dn_sw1 W=8 L=0.15 nf=4 mult=1 ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 480 200 0 0 {name=Mtail_dn_sw2 W=16 L=0.15 nf=8 mult=1 ad=2.32 as=2.9 pd=18.32 ps=22.9 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 580 200 0 0 {name=Mtail_dn_sw3 W=32 L=0.15 nf=16 mult=1 ad=4.64 as=5.22 pd=36.64 ps=41.22 nrd=0.0091 nrs=0.0091 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 200 0 0 {name=l76 lab=en}
C {lab_pin.sym} 360 200 0 0 {name=l77 lab=on0}
C {lab_pin.sym} 460 200 0 0 {name=l78 lab=on1}
C {lab_pin.sym} 560 200 0 0 {name=l79 lab=on2}
C {lab_pin.sym} 300 200 2 0 {name=l80 lab=vss}
C {lab_pin.sym} 400 200 2 0 {name=l81 lab=vss}
C {lab_pin.sym} 500 200 2 0 {name=l82 lab=vss}
C {lab_pin.sym} 600 200 2 0 {name=l83 lab=vss}
N 1100 -830 1100 -1100 {lab=vdd}
N 1100 -770 1100 -700 {lab=vsw}
N 1100 -700 1100 -660 {lab=vsw}
N 1100 -660 1100 -630 {lab=vsw}
N 1060 -600 1040 -600 {lab=vsw}
N 1040 -600 1040 -660 {lab=vsw}
N 1040 -660 1100 -660 {lab=vsw}
N 1100 -570 1100 -530 {lab=vsw_x}
N 1100 -700 1200 -700 {lab=vsw}
N 1200 -700 1280 -700 {lab=vsw}
N 1280 -700 1320 -700 {lab=vsw}
C {sky130_fd_pr/pfet_01v8.sym} 1080 -800 0 0 {name=Mvsw_src W=64 L=1 nf=16 mult=1 ad=9.28 as=10.44 pd=68.64 ps=77.22 nrd=0.00453 nrs=0.00453 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 -800 0 0 {name=l84 lab=amp_pbias}
C {lab_pin.sym} 1100 -800 2 0 {name=l85 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1080 -600 0 0 {name=Mvsw_rep W=32 L=0.35 nf=16 mult=1 ad=4.64 as=5.22 pd=36.64 ps=41.22 nrd=0.0091 nrs=0.0091 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 -600 2 0 {name=l86 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1100 -500 0 0 {name=Rvsw1 W=1.41 L=7.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1080 -500 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1100 -470 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -670 0 0 {name=Cvsw1 model=cap_mim_m3_1 W=31.6 L=31.6 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 -670 0 0 {name=Cvsw2 model=cap_mim_m3_1 W=31.6 L=31.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 -640 0 0 {name=l89 lab=vss}
C {lab_pin.sym} 1280 -640 0 0 {name=l90 lab=vss}
C {lab_pin.sym} 1320 -700 2 0 {name=l91 lab=vsw}
N 1450 -330 1450 -380 {lab=ib_cp}
N 1450 -380 1380 -380 {lab=ib_cp}
N 1380 -380 1380 -180 {lab=ib_cp}
N 1380 -180 1410 -180 {lab=ib_cp}
N 1450 -270 1450 -210 {lab=diode_d}
N 1450 -150 1450 -90 {lab=diode_s}
C {lab_pin.sym} 1450 -380 2 0 {name=l92 lab=ib_cp}
C {sky130_fd_pr/nfet_01v8.sym} 1430 -300 0 0 {name=Mdiode_casc W=8 L=0.35 nf=4 mult=1 ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1410 -300 0 0 {name=l93 lab=vsw}
C {lab_pin.sym} 1450 -300 2 0 {name=l94 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1430 -180 0 0 {name=Mdiode W=16 L=1 nf=8 mult=1 ad=2.32 as=2.9 pd=18.32 ps=22.9 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1450 -180 2 0 {name=l95 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1430 -60 0 0 {name=Mdiode_sw W=8 L=0.15 nf=4 mult=1 ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1410 -60 0 0 {name=l96 lab=vdd}
C {lab_pin.sym} 1450 -60 2 0 {name=l97 lab=vss}
C {lab_pin.sym} 1450 -30 0 0 {name=l98 lab=vss}
N 1600 -430 1600 -1100 {lab=vdd}
N 1600 -370 1600 -340 {lab=amp_pbias}
N 1600 -340 1600 -210 {lab=amp_pbias}
N 1560 -400 1540 -400 {lab=amp_pbias}
N 1540 -400 1540 -340 {lab=amp_pbias}
N 1540 -340 1600 -340 {lab=amp_pbias}
C {sky130_fd_pr/pfet_01v8.sym} 1580 -400 0 0 {name=Mamp_pdiode W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1600 -400 2 0 {name=l99 lab=vdd}
C {lab_wire.sym} 1540 -340 0 0 {name=l100 lab=amp_pbias}
C {sky130_fd_pr/nfet_01v8.sym} 1580 -180 0 0 {name=Mamp_bias W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1560 -180 0 0 {name=l101 lab=ib_cp}
C {lab_pin.sym} 1600 -180 2 0 {name=l102 lab=vss}
C {lab_pin.sym} 1600 -150 0 0 {name=l103 lab=vss}
N 1720 -430 1720 -1100 {lab=vdd}
N 1720 -370 1720 -260 {lab=amp_nbias}
N 1720 -260 1720 -230 {lab=amp_nbias}
N 1680 -200 1660 -200 {lab=amp_nbias}
N 1660 -200 1660 -260 {lab=amp_nbias}
N 1660 -260 1720 -260 {lab=amp_nbias}
N 1720 -170 1720 -120 {lab=amp_x}
N 1720 -120 1720 -90 {lab=amp_x}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -400 0 0 {name=Mamp_psrc W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 -400 0 0 {name=l104 lab=amp_pbias}
C {lab_pin.sym} 1720 -400 2 0 {name=l105 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -200 0 0 {name=Mamp_ndiode W=16 L=2 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -200 2 0 {name=l106 lab=vss}
C {lab_wire.sym} 1660 -260 0 0 {name=l107 lab=amp_nbias}
C {sky130_fd_pr/res_high_po.sym} 1720 -60 0 0 {name=Rrep W=1.41 L=54 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1700 -60 0 0 {name=l108 lab=vss}
C {lab_pin.sym} 1720 -30 0 0 {name=l112 lab=vss}
N 1100 130 1100 160 {lab=top_bias}
N 1100 160 1100 220 {lab=top_bias}
N 1060 100 1040 100 {lab=top_bias}
N 1040 100 1040 160 {lab=top_bias}
N 1040 160 1100 160 {lab=top_bias}
N 1220 130 1220 160 {lab=top_bias}
N 1220 160 1100 160 {lab=top_bias}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 100 0 0 {name=Mtop_diode W=32 L=1 nf=16 mult=1 ad=4.64 as=5.22 pd=36.64 ps=41.22 nrd=0.0091 nrs=0.0091 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1100 70 0 0 {name=l114 lab=vdd}
C {lab_pin.sym} 1100 100 2 0 {name=l115 lab=vdd}
C {lab_wire.sym} 1040 160 0 0 {name=l116 lab=top_bias}
C {sky130_fd_pr/pfet_01v8.sym} 1200 100 0 0 {name=Mtop_off W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 100 0 0 {name=l117 lab=en}
C {lab_pin.sym} 1220 70 0 0 {name=l118 lab=vdd}
C {lab_pin.sym} 1220 100 2 0 {name=l119 lab=vdd}
N 1100 220 1500 220 {lab=top_bias}
N 1100 250 1100 220 {lab=top_bias}
N 1200 250 1200 220 {lab=top_bias}
N 1300 250 1300 220 {lab=top_bias}
N 1400 250 1400 220 {lab=top_bias}
N 1500 250 1500 220 {lab=top_bias}
N 1100 310 1100 370 {lab=rep_s0}
N 1200 310 1200 370 {lab=rep_s1}
N 1300 310 1300 340 {lab=rep_s2}
N 1400 310 1400 340 {lab=rep_s2}
N 1300 340 1400 340 {lab=rep_s2}
N 1300 340 1300 370 {lab=rep_s2}
N 1500 310 1500 370 {lab=rep_s3}
C {sky130_fd_pr/nfet_01v8.sym} 1080 280 0 0 {name=Mrep0 W=2 L=1 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1180 280 0 0 {name=Mrep1 W=2 L=1 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1280 280 0 0 {name=Mrep2a W=2 L=1 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1380 280 0 0 {name=Mrep2b W=2 L=1 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1480 280 0 0 {name=Mrep3 W=8 L=1 nf=4 mult=1 ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 280 0 0 {name=l120 lab=ib_cp}
C {lab_pin.sym} 1160 280 0 0 {name=l121 lab=ib_cp}
C {lab_pin.sym} 1260 280 0 0 {name=l122 lab=ib_cp}
C {lab_pin.sym} 1360 280 0 0 {name=l123 lab=ib_cp}
C {lab_pin.sym} 1460 280 0 0 {name=l124 lab=ib_cp}
C {lab_pin.sym} 1100 280 2 0 {name=l125 lab=vss}
C {lab_pin.sym} 1200 280 2 0 {name=l126 lab=vss}
C {lab_pin.sym} 1300 280 2 0 {name=l127 lab=vss}
C {lab_pin.sym} 1400 280 2 0 {name=l128 lab=vss}
C {lab_pin.sym} 1500 280 2 0 {name=l129 lab=vss}
T {the kit's W = 4, nf = 2, L = 1 bin has
a negative model parameter, so this
unit is two single fingers} 1540 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 400 0 0 {name=Mrep_sw0 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1180 400 0 0 {name=Mrep_sw1 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1280 400 0 0 {name=Mrep_sw2 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1480 400 0 0 {name=Mrep_sw3 W=4 L=0.15 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 400 0 0 {name=l130 lab=en}
C {lab_pin.sym} 1160 400 0 0 {name=l131 lab=on0}
C {lab_pin.sym} 1260 400 0 0 {name=l132 lab=on1}
C {lab_pin.sym} 1460 400 0 0 {name=l133 lab=on2}
C {lab_pin.sym} 1100 400 2 0 {name=l134 lab=vss}
C {lab_pin.sym} 1200 400 2 0 {name=l135 lab=vss}
C {lab_pin.sym} 1300 400 2 0 {name=l136 lab=vss}
C {lab_pin.sym} 1500 400 2 0 {name=l137 lab=vss}
C {lab_pin.sym} 1100 430 0 0 {name=l138 lab=vss}
C {lab_pin.sym} 1200 430 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 1300 430 0 0 {name=l140 lab=vss}
C {lab_pin.sym} 1500 430 0 0 {name=l141 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 300 0 0 {name=Mreg_sw W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 270 0 0 {name=l142 lab=reg_s}
C {lab_pin.sym} 1680 300 0 0 {name=l143 lab=en}
C {lab_pin.sym} 1720 300 2 0 {name=l144 lab=vss}
C {lab_pin.sym} 1720 330 0 0 {name=l145 lab=vss}
T {6 uA sinks for the regulators} 1620 360 0 0 0.2 0.2 {}
N 1200 570 1200 590 {lab=sense_top}
N 1200 650 1200 660 {lab=sense_d}
N 1200 660 1200 670 {lab=sense_d}
N 1240 540 1300 540 {lab=sense_d}
N 1300 540 1360 540 {lab=sense_d}
N 1300 540 1300 660 {lab=sense_d}
N 1300 660 1200 660 {lab=sense_d}
N 1200 730 1200 750 {lab=sense_n}
N 1200 810 1200 820 {lab=sense_x}
N 1120 820 1200 820 {lab=sense_x}
N 1200 820 1240 820 {lab=sense_x}
N 1120 820 1120 850 {lab=sense_x}
N 1240 820 1240 850 {lab=sense_x}
N 1120 910 1120 1000 {lab=vss}
N 1240 910 1240 1000 {lab=vss}
N 1400 570 1400 590 {lab=ref_top}
N 1400 650 1400 660 {lab=cmfb}
N 1400 660 1400 670 {lab=cmfb}
N 1400 660 1460 660 {lab=cmfb}
N 1460 660 1580 660 {lab=cmfb}
N 1400 730 1400 750 {lab=ref_n}
N 1400 810 1400 820 {lab=ref_x}
N 1400 820 1520 820 {lab=ref_x}
N 1400 820 1400 850 {lab=ref_x}
N 1520 820 1520 850 {lab=ref_x}
N 1400 910 1400 1000 {lab=vss}
N 1520 910 1520 1000 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1220 540 0 1 {name=Msense_load W=16 L=1 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1200 510 0 0 {name=l146 lab=vdd}
C {lab_pin.sym} 1200 540 0 0 {name=l147 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1380 540 0 0 {name=Mref_load W=16 L=1 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 510 0 0 {name=l148 lab=vdd}
C {lab_pin.sym} 1400 540 2 0 {name=l149 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1180 620 0 0 {name=Msense_casc W=16 L=0.5 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 620 0 0 {name=l234 lab=amp_pcasc}
C {lab_pin.sym} 1200 620 2 0 {name=l235 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1420 620 0 1 {name=Mref_casc W=16 L=0.5 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1440 620 2 0 {name=l236 lab=amp_pcasc}
C {lab_pin.sym} 1400 620 0 0 {name=l237 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1180 700 0 0 {name=Msense_nc W=16 L=0.5 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1160 700 0 0 {name=l238 lab=amp_ncasc}
C {lab_pin.sym} 1200 700 2 0 {name=l239 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1420 700 0 1 {name=Mref_nc W=16 L=0.5 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1440 700 2 0 {name=l240 lab=amp_ncasc}
C {lab_pin.sym} 1400 700 0 0 {name=l241 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1180 780 0 0 {name=Msense W=16 L=2 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 780 0 0 {name=l150 lab=amp_nbias}
C {lab_pin.sym} 1200 780 2 0 {name=l151 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1420 780 0 1 {name=Mref W=16 L=2 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1440 780 2 0 {name=l152 lab=amp_nbias}
C {lab_pin.sym} 1400 780 0 0 {name=l153 lab=vss}
C {lab_wire.sym} 1460 660 0 0 {name=l154 lab=cmfb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1580 630 0 0 {name=Ccomp1 model=cap_mim_m3_1 W=22.4 L=22.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1580 600 0 0 {name=l155 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 880 0 0 {name=Mtri_p W=1 L=3 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1220 880 0 0 {name=Mtri_n W=1 L=3 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1380 880 0 0 {name=Mtri_r1 W=1 L=3 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 880 0 0 {name=Mtri_r2 W=1 L=3 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1080 880 0 0 {name=l156 lab=vctp}
C {lab_pin.sym} 1200 880 0 0 {name=l157 lab=vctn}
C {lab_pin.sym} 1360 880 0 0 {name=l158 lab=vcm}
C {lab_pin.sym} 1480 880 0 0 {name=l159 lab=vcm}
C {lab_pin.sym} 1120 880 2 0 {name=l160 lab=vss}
C {lab_pin.sym} 1240 880 2 0 {name=l161 lab=vss}
C {lab_pin.sym} 1400 880 2 0 {name=l162 lab=vss}
C {lab_pin.sym} 1520 880 2 0 {name=l163 lab=vss}
N 780 570 780 600 {lab=amp_pcasc}
N 780 600 780 650 {lab=amp_pcasc}
N 740 540 720 540 {lab=amp_pcasc}
N 720 540 720 600 {lab=amp_pcasc}
N 720 600 780 600 {lab=amp_pcasc}
N 780 710 780 1000 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 760 540 0 0 {name=Mcasc_diode W=2 L=1 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 510 0 0 {name=l242 lab=vdd}
C {lab_pin.sym} 780 540 2 0 {name=l243 lab=vdd}
C {lab_wire.sym} 720 600 0 0 {name=l244 lab=amp_pcasc}
C {sky130_fd_pr/nfet_01v8.sym} 760 680 0 0 {name=Mcasc_sink W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 680 0 0 {name=l245 lab=ib_cp}
C {lab_pin.sym} 780 680 2 0 {name=l246 lab=vss}
N 1000 570 1000 620 {lab=amp_ncasc}
N 1000 620 1000 650 {lab=amp_ncasc}
N 960 680 940 680 {lab=amp_ncasc}
N 940 680 940 620 {lab=amp_ncasc}
N 940 620 1000 620 {lab=amp_ncasc}
N 1000 710 1000 1000 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 980 540 0 0 {name=Mncasc_src W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 540 0 0 {name=l247 lab=amp_pbias}
C {lab_pin.sym} 1000 510 0 0 {name=l248 lab=vdd}
C {lab_pin.sym} 1000 540 2 0 {name=l249 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 980 680 0 0 {name=Mncasc_diode W=1 L=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 680 2 0 {name=l250 lab=vss}
C {lab_wire.sym} 940 620 0 0 {name=l251 lab=amp_ncasc}
