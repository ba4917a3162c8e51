v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -200 0 0 {name=PU0
W=0.42
L=0.30
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 120 -230 0 1 {name=p_PU0_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 -200 0 0 {name=p_PU0_G sig_type=std_logic lab=QB}
C {lab_pin.sym} 120 -170 0 1 {name=p_PU0_D sig_type=std_logic lab=Q}
N 120 -200 150 -200 {lab=VDD}
C {lab_pin.sym} 150 -200 0 1 {name=p_PU0_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=PU1
W=0.42
L=0.30
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 -230 0 1 {name=p_PU1_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 -200 0 0 {name=p_PU1_G sig_type=std_logic lab=Q}
C {lab_pin.sym} 420 -170 0 1 {name=p_PU1_D sig_type=std_logic lab=QB}
N 420 -200 450 -200 {lab=VDD}
C {lab_pin.sym} 450 -200 0 1 {name=p_PU1_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=PD0
W=0.84
L=0.30
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 120 -30 0 1 {name=p_PD0_D sig_type=std_logic lab=Q}
C {lab_pin.sym} 80 0 0 0 {name=p_PD0_G sig_type=std_logic lab=QB}
C {lab_pin.sym} 120 30 0 1 {name=p_PD0_S sig_type=std_logic lab=VSS}
N 120 0 150 0 {lab=VSS}
C {lab_pin.sym} 150 0 0 1 {name=p_PD0_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=PD1
W=0.84
L=0.30
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 -30 0 1 {name=p_PD1_D sig_type=std_logic lab=QB}
C {lab_pin.sym} 380 0 0 0 {name=p_PD1_G sig_type=std_logic lab=Q}
C {lab_pin.sym} 420 30 0 1 {name=p_PD1_S sig_type=std_logic lab=VSS}
N 420 0 450 0 {lab=VSS}
C {lab_pin.sym} 450 0 0 1 {name=p_PD1_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -200 0 0 0 {name=PG0
W=0.42
L=0.30
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -180 -30 0 1 {name=p_PG0_D sig_type=std_logic lab=BL}
C {lab_pin.sym} -220 0 0 0 {name=p_PG0_G sig_type=std_logic lab=WL}
C {lab_pin.sym} -180 30 0 1 {name=p_PG0_S sig_type=std_logic lab=Q}
N -180 0 -150 0 {lab=VSS}
C {lab_pin.sym} -150 0 0 1 {name=p_PG0_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=PG1
W=0.42
L=0.30
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 -30 0 1 {name=p_PG1_D sig_type=std_logic lab=BLB}
C {lab_pin.sym} 680 0 0 0 {name=p_PG1_G sig_type=std_logic lab=WL}
C {lab_pin.sym} 720 30 0 1 {name=p_PG1_S sig_type=std_logic lab=QB}
N 720 0 750 0 {lab=VSS}
C {lab_pin.sym} 750 0 0 1 {name=p_PG1_B sig_type=std_logic lab=VSS}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=BL}
C {iopin.sym} -300 -260 0 0 {name=p2 lab=BLB}
C {ipin.sym} -300 -220 0 0 {name=p3 lab=WL}
C {iopin.sym} -300 -180 0 0 {name=p4 lab=VDD}
C {iopin.sym} -300 -140 0 0 {name=p5 lab=VSS}
