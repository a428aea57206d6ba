v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {sense_amp: trip-point sensing amplifier for one read bit line (RBL); SAO = 1 when RBL stays above the trip point after PRE falls. PRE closes the transfer gate (self-bias at the trip point); followers on the static code TRIM lift RBL from a header on PREB; sinks on PRE and PREB take RBL and D to 0 V while both are high at PRE's start. Typed out by draw_sense_amp.py from its device table.} -600 -700 0 0 0.4 0.4 {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=RBL}
C {opin.sym} -600 -560 0 0 {name=p2 lab=SAO}
C {ipin.sym} -600 -520 0 0 {name=p3 lab=PRE}
C {ipin.sym} -600 -480 0 0 {name=p4 lab=PREB}
C {ipin.sym} -600 -440 0 0 {name=p5 lab=SAEN}
C {ipin.sym} -600 -400 0 0 {name=p6 lab=TRIM0}
C {ipin.sym} -600 -360 0 0 {name=p7 lab=TRIM1}
C {ipin.sym} -600 -320 0 0 {name=p8 lab=TRIM2}
C {iopin.sym} -600 -280 0 0 {name=p9 lab=VDD}
C {iopin.sym} -600 -240 0 0 {name=p10 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -600 0 0 {name=MP1
l=0.7u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -180 -570 2 0 {name=l0D sig_type=std_logic lab=X}
N -260 -600 -220 -600 {lab=RBL}
C {lab_pin.sym} -260 -600 0 0 {name=l0G sig_type=std_logic lab=RBL}
C {lab_pin.sym} -180 -630 2 0 {name=l0S sig_type=std_logic lab=VDD}
N -180 -600 -140 -600 {lab=VDD}
C {lab_pin.sym} -140 -600 2 0 {name=l0B sig_type=std_logic lab=VDD}
T {inverter PMOS: narrow and long, the weak side of a low-skewed inverter: trip point near 0.38 V at tt} -120 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -600 0 0 {name=MN1
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 -630 2 0 {name=l1D sig_type=std_logic lab=X}
N 440 -600 480 -600 {lab=RBL}
C {lab_pin.sym} 440 -600 0 0 {name=l1G sig_type=std_logic lab=RBL}
C {lab_pin.sym} 520 -570 2 0 {name=l1S sig_type=std_logic lab=NS}
N 520 -600 560 -600 {lab=VSS}
C {lab_pin.sym} 560 -600 2 0 {name=l1B sig_type=std_logic lab=VSS}
T {inverter NMOS: W/L 2, 0.5 um2 of gate on RBL (2 before), so C_RBL and X's kick on RBL are smaller} 580 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -600 0 0 {name=MN2
l=0.7u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -630 2 0 {name=l2D sig_type=std_logic lab=NS}
N 1140 -600 1180 -600 {lab=SAEN}
C {lab_pin.sym} 1140 -600 0 0 {name=l2G sig_type=std_logic lab=SAEN}
C {lab_pin.sym} 1220 -570 2 0 {name=l2S sig_type=std_logic lab=VSS}
N 1220 -600 1260 -600 {lab=VSS}
C {lab_pin.sym} 1260 -600 2 0 {name=l2B sig_type=std_logic lab=VSS}
T {SAEN foot: off in standby; about 20 kohm in triode, the degeneration that makes the clamp load nearly linear} 1280 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -600 0 0 {name=MN3B
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1920 -630 2 0 {name=l3D sig_type=std_logic lab=X}
N 1840 -600 1880 -600 {lab=PRE}
C {lab_pin.sym} 1840 -600 0 0 {name=l3G sig_type=std_logic lab=PRE}
C {lab_pin.sym} 1920 -570 2 0 {name=l3S sig_type=std_logic lab=RBL}
N 1920 -600 1960 -600 {lab=VSS}
C {lab_pin.sym} 1960 -600 2 0 {name=l3B sig_type=std_logic lab=VSS}
T {transfer gate, NMOS half: short and narrow, little channel charge on RBL at PRE's fall} 1980 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -440 0 0 {name=MP3
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -180 -410 2 0 {name=l4D sig_type=std_logic lab=X}
N -260 -440 -220 -440 {lab=PREB}
C {lab_pin.sym} -260 -440 0 0 {name=l4G sig_type=std_logic lab=PREB}
C {lab_pin.sym} -180 -470 2 0 {name=l4S sig_type=std_logic lab=RBL}
N -180 -440 -140 -440 {lab=VDD}
C {lab_pin.sym} -140 -440 2 0 {name=l4B sig_type=std_logic lab=VDD}
T {balance device: its overlap charge at PREB's rise returns part of the NMOS half's} -120 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -440 0 0 {name=MPH
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 520 -410 2 0 {name=l5D sig_type=std_logic lab=D}
N 440 -440 480 -440 {lab=PREB}
C {lab_pin.sym} 440 -440 0 0 {name=l5G sig_type=std_logic lab=PREB}
C {lab_pin.sym} 520 -470 2 0 {name=l5S sig_type=std_logic lab=VDD}
N 520 -440 560 -440 {lab=VDD}
C {lab_pin.sym} 560 -440 2 0 {name=l5B sig_type=std_logic lab=VDD}
T {leg header on PREB: off through the sink window, on from its end to PRE's fall} 580 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -440 0 0 {name=ML00
l=2.5u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -470 2 0 {name=l6D sig_type=std_logic lab=D}
N 1140 -440 1180 -440 {lab=TRIM0}
C {lab_pin.sym} 1140 -440 0 0 {name=l6G sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} 1220 -410 2 0 {name=l6S sig_type=std_logic lab=RBL}
N 1220 -440 1260 -440 {lab=VSS}
C {lab_pin.sym} 1260 -440 2 0 {name=l6B sig_type=std_logic lab=VSS}
T {trim leg 0, unit 1 of 1: follower on the static code, long for a low threshold and a high ceiling; 3.5u slowed the levels at ss} 1280 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -440 0 0 {name=ML10
l=2.5u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1920 -470 2 0 {name=l7D sig_type=std_logic lab=D}
N 1840 -440 1880 -440 {lab=TRIM1}
C {lab_pin.sym} 1840 -440 0 0 {name=l7G sig_type=std_logic lab=TRIM1}
C {lab_pin.sym} 1920 -410 2 0 {name=l7S sig_type=std_logic lab=RBL}
N 1920 -440 1960 -440 {lab=VSS}
C {lab_pin.sym} 1960 -440 2 0 {name=l7B sig_type=std_logic lab=VSS}
T {trim leg 1, unit 1 of 2: units apart, each its own mismatch} 1980 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -280 0 0 {name=ML11
l=2.5u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -180 -310 2 0 {name=l8D sig_type=std_logic lab=D}
N -260 -280 -220 -280 {lab=TRIM1}
C {lab_pin.sym} -260 -280 0 0 {name=l8G sig_type=std_logic lab=TRIM1}
C {lab_pin.sym} -180 -250 2 0 {name=l8S sig_type=std_logic lab=RBL}
N -180 -280 -140 -280 {lab=VSS}
C {lab_pin.sym} -140 -280 2 0 {name=l8B sig_type=std_logic lab=VSS}
T {trim leg 1, unit 2 of 2} -120 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -280 0 0 {name=ML20
l=2.5u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 -310 2 0 {name=l9D sig_type=std_logic lab=D}
N 440 -280 480 -280 {lab=TRIM2}
C {lab_pin.sym} 440 -280 0 0 {name=l9G sig_type=std_logic lab=TRIM2}
C {lab_pin.sym} 520 -250 2 0 {name=l9S sig_type=std_logic lab=RBL}
N 520 -280 560 -280 {lab=VSS}
C {lab_pin.sym} 560 -280 2 0 {name=l9B sig_type=std_logic lab=VSS}
T {trim leg 2, unit 1 of 4} 580 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -280 0 0 {name=ML21
l=2.5u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -310 2 0 {name=l10D sig_type=std_logic lab=D}
N 1140 -280 1180 -280 {lab=TRIM2}
C {lab_pin.sym} 1140 -280 0 0 {name=l10G sig_type=std_logic lab=TRIM2}
C {lab_pin.sym} 1220 -250 2 0 {name=l10S sig_type=std_logic lab=RBL}
N 1220 -280 1260 -280 {lab=VSS}
C {lab_pin.sym} 1260 -280 2 0 {name=l10B sig_type=std_logic lab=VSS}
T {trim leg 2, unit 2 of 4} 1280 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -280 0 0 {name=ML22
l=2.5u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1920 -310 2 0 {name=l11D sig_type=std_logic lab=D}
N 1840 -280 1880 -280 {lab=TRIM2}
C {lab_pin.sym} 1840 -280 0 0 {name=l11G sig_type=std_logic lab=TRIM2}
C {lab_pin.sym} 1920 -250 2 0 {name=l11S sig_type=std_logic lab=RBL}
N 1920 -280 1960 -280 {lab=VSS}
C {lab_pin.sym} 1960 -280 2 0 {name=l11B sig_type=std_logic lab=VSS}
T {trim leg 2, unit 3 of 4} 1980 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -120 0 0 {name=ML23
l=2.5u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -180 -150 2 0 {name=l12D sig_type=std_logic lab=D}
N -260 -120 -220 -120 {lab=TRIM2}
C {lab_pin.sym} -260 -120 0 0 {name=l12G sig_type=std_logic lab=TRIM2}
C {lab_pin.sym} -180 -90 2 0 {name=l12S sig_type=std_logic lab=RBL}
N -180 -120 -140 -120 {lab=VSS}
C {lab_pin.sym} -140 -120 2 0 {name=l12B sig_type=std_logic lab=VSS}
T {trim leg 2, unit 4 of 4} -120 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -120 0 0 {name=MNS1A
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 -150 2 0 {name=l13D sig_type=std_logic lab=RBL}
N 440 -120 480 -120 {lab=PRE}
C {lab_pin.sym} 440 -120 0 0 {name=l13G sig_type=std_logic lab=PRE}
C {lab_pin.sym} 520 -90 2 0 {name=l13S sig_type=std_logic lab=NKA}
N 520 -120 560 -120 {lab=VSS}
C {lab_pin.sym} 560 -120 2 0 {name=l13B sig_type=std_logic lab=VSS}
T {start-up sink, RBL side: on while PRE and PREB overlap at PRE's start (ctrl delays PREB's fall); two halves of 1u, as 1.5u in all left 20 mV at ss} 580 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -120 0 0 {name=MNS2A
l=0.13u
w=1.25u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -150 2 0 {name=l14D sig_type=std_logic lab=NKA}
N 1140 -120 1180 -120 {lab=PREB}
C {lab_pin.sym} 1140 -120 0 0 {name=l14G sig_type=std_logic lab=PREB}
C {lab_pin.sym} 1220 -90 2 0 {name=l14S sig_type=std_logic lab=VSS}
N 1220 -120 1260 -120 {lab=VSS}
C {lab_pin.sym} 1260 -120 2 0 {name=l14B sig_type=std_logic lab=VSS}
T {start-up sink, VSS side: takes RBL from VDD to the loop's path within the window at ss; halves so that each fits the column} 1280 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -120 0 0 {name=MNS1B
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1920 -150 2 0 {name=l15D sig_type=std_logic lab=RBL}
N 1840 -120 1880 -120 {lab=PRE}
C {lab_pin.sym} 1840 -120 0 0 {name=l15G sig_type=std_logic lab=PRE}
C {lab_pin.sym} 1920 -90 2 0 {name=l15S sig_type=std_logic lab=NKB}
N 1920 -120 1960 -120 {lab=VSS}
C {lab_pin.sym} 1960 -120 2 0 {name=l15B sig_type=std_logic lab=VSS}
T {start-up sink, second half} 1980 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 40 0 0 {name=MNS2B
l=0.13u
w=1.25u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -180 10 2 0 {name=l16D sig_type=std_logic lab=NKB}
N -260 40 -220 40 {lab=PREB}
C {lab_pin.sym} -260 40 0 0 {name=l16G sig_type=std_logic lab=PREB}
C {lab_pin.sym} -180 70 2 0 {name=l16S sig_type=std_logic lab=VSS}
N -180 40 -140 40 {lab=VSS}
C {lab_pin.sym} -140 40 2 0 {name=l16B sig_type=std_logic lab=VSS}
T {start-up sink, second half} -120 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 40 0 0 {name=MDS1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 10 2 0 {name=l17D sig_type=std_logic lab=D}
N 440 40 480 40 {lab=PRE}
C {lab_pin.sym} 440 40 0 0 {name=l17G sig_type=std_logic lab=PRE}
C {lab_pin.sym} 520 70 2 0 {name=l17S sig_type=std_logic lab=ND}
N 520 40 560 40 {lab=VSS}
C {lab_pin.sym} 560 40 2 0 {name=l17B sig_type=std_logic lab=VSS}
T {D's sink: without it a line floated to VDD leaves D at VDD, and the legs empty D into RBL after the window (12-30 mV at ss)} 580 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 40 0 0 {name=MDS2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 10 2 0 {name=l18D sig_type=std_logic lab=ND}
N 1140 40 1180 40 {lab=PREB}
C {lab_pin.sym} 1140 40 0 0 {name=l18G sig_type=std_logic lab=PREB}
C {lab_pin.sym} 1220 70 2 0 {name=l18S sig_type=std_logic lab=VSS}
N 1220 40 1260 40 {lab=VSS}
C {lab_pin.sym} 1260 40 2 0 {name=l18B sig_type=std_logic lab=VSS}
T {D's sink, VSS side; 0.6u left 5.8 mV at ss, code 7} 1280 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 40 0 0 {name=MP4
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1920 70 2 0 {name=l19D sig_type=std_logic lab=X}
N 1840 40 1880 40 {lab=SAO}
C {lab_pin.sym} 1840 40 0 0 {name=l19G sig_type=std_logic lab=SAO}
C {lab_pin.sym} 1920 10 2 0 {name=l19S sig_type=std_logic lab=F}
N 1920 40 1960 40 {lab=VDD}
C {lab_pin.sym} 1960 40 2 0 {name=l19B sig_type=std_logic lab=VDD}
T {positive feedback: once SAO falls it latches X high; acts on X only, never on RBL} 1980 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 200 0 0 {name=MP5
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -180 230 2 0 {name=l20D sig_type=std_logic lab=F}
N -260 200 -220 200 {lab=PRE}
C {lab_pin.sym} -260 200 0 0 {name=l20G sig_type=std_logic lab=PRE}
C {lab_pin.sym} -180 170 2 0 {name=l20S sig_type=std_logic lab=VDD}
N -180 200 -140 200 {lab=VDD}
C {lab_pin.sym} -140 200 2 0 {name=l20B sig_type=std_logic lab=VDD}
T {feedback off during PRE} -120 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 200 0 0 {name=MP6
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 520 230 2 0 {name=l21D sig_type=std_logic lab=SAO}
N 440 200 480 200 {lab=X}
C {lab_pin.sym} 440 200 0 0 {name=l21G sig_type=std_logic lab=X}
C {lab_pin.sym} 520 170 2 0 {name=l21S sig_type=std_logic lab=VDD}
N 520 200 560 200 {lab=VDD}
C {lab_pin.sym} 560 200 2 0 {name=l21B sig_type=std_logic lab=VDD}
T {output stage PMOS: weak, so the output threshold sits low and X need not swing to mid-rail} 580 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MN6
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 170 2 0 {name=l22D sig_type=std_logic lab=SAO}
N 1140 200 1180 200 {lab=X}
C {lab_pin.sym} 1140 200 0 0 {name=l22G sig_type=std_logic lab=X}
C {lab_pin.sym} 1220 230 2 0 {name=l22S sig_type=std_logic lab=NS6}
N 1220 200 1260 200 {lab=VSS}
C {lab_pin.sym} 1260 200 2 0 {name=l22B sig_type=std_logic lab=VSS}
T {output stage NMOS: strong, so SAO falls as soon as X starts to rise (resolve at ss)} 1280 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 200 0 0 {name=MN7
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1920 170 2 0 {name=l23D sig_type=std_logic lab=NS6}
N 1840 200 1880 200 {lab=PREB}
C {lab_pin.sym} 1840 200 0 0 {name=l23G sig_type=std_logic lab=PREB}
C {lab_pin.sym} 1920 230 2 0 {name=l23S sig_type=std_logic lab=VSS}
N 1920 200 1960 200 {lab=VSS}
C {lab_pin.sym} 1960 200 2 0 {name=l23B sig_type=std_logic lab=VSS}
T {output stage foot on PREB: off during PRE, when X sits near the trip point; SAO held high by MP6} 1980 240 0 0 0.2 0.2 {}
