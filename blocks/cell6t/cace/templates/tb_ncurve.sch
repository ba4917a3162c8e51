v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 800 -240 840 -240 {lab=bl}
N 1000 -240 1040 -240 {lab=blb}
N 800 -200 840 -200 {lab=wl}
N 920 -320 920 -280 {lab=vcell}
N 0 -250 0 -230 {lab=vcell}
N 120 -250 120 -230 {lab=wl}
N 240 -250 240 -230 {lab=bl}
N 360 -250 360 -230 {lab=blb}
N 480 -260 480 -230 {lab=forceq}
N 480 -260 600 -260 {lab=forceq}
N 600 -260 600 -230 {lab=forceq}
N 600 -170 600 -150 {lab=xdut.q}
C {cell6t.sym} 920 -200 0 0 {name=xdut}
C {lab_pin.sym} 800 -240 0 0 {name=p1 sig_type=std_logic lab=bl}
C {lab_pin.sym} 1040 -240 0 1 {name=p2 sig_type=std_logic lab=blb}
C {lab_pin.sym} 800 -200 0 0 {name=p3 sig_type=std_logic lab=wl}
C {lab_pin.sym} 920 -320 0 1 {name=p4 sig_type=std_logic lab=vcell}
C {gnd.sym} 920 -120 0 0 {name=l5 lab=0}
C {vsource.sym} 0 -200 0 0 {name=vsup value="dc \{vdd\}" savecurrent=false}
C {lab_pin.sym} 0 -250 0 1 {name=p6 sig_type=std_logic lab=vcell}
C {gnd.sym} 0 -170 0 0 {name=l7 lab=0}
C {vsource.sym} 120 -200 0 0 {name=vwl value="dc \{vdd\}" savecurrent=false}
C {lab_pin.sym} 120 -250 0 1 {name=p8 sig_type=std_logic lab=wl}
C {gnd.sym} 120 -170 0 0 {name=l9 lab=0}
C {vsource.sym} 240 -200 0 0 {name=vbl value="dc \{vdd\}" savecurrent=false}
C {lab_pin.sym} 240 -250 0 1 {name=p10 sig_type=std_logic lab=bl}
C {gnd.sym} 240 -170 0 0 {name=l11 lab=0}
C {vsource.sym} 360 -200 0 0 {name=vblb value="dc \{vdd\}" savecurrent=false}
C {lab_pin.sym} 360 -250 0 1 {name=p12 sig_type=std_logic lab=blb}
C {gnd.sym} 360 -170 0 0 {name=l13 lab=0}
C {vsource.sym} 480 -200 0 0 {name=vforceq value="dc 0" savecurrent=false}
C {gnd.sym} 480 -170 0 0 {name=l14 lab=0}
C {lab_pin.sym} 480 -260 0 0 {name=p15 sig_type=std_logic lab=forceq}
C {res.sym} 600 -200 0 0 {name=rforceq value=1e-3 m=1}
C {lab_pin.sym} 600 -150 0 1 {name=p16 sig_type=std_logic lab=xdut.q}
C {code_shown.sym} 0 0 0 0 {name=commands only_toplevel=false value=".control
* Q is forced through 1 mOhm and QB is free, so each point of the sweep has
* one solution and needs no nodeset.
set wr_singlescale
set wr_vecnames
let vhigh = @vsup[dc]
set vhigh = \\"$&vhigh\\"
* N-CURVE
* The curve is the current that the source injects into Q.
dc vforceq 0 $vhigh 0.001
let injected = -i(vforceq)
wrdata ncurve.dat injected
destroy all
.endc"}
C {code_shown.sym} 1400 0 0 0 {name=cace only_toplevel=false spice_ignore="tcleval([info exists ::signoff_deck])" value="* CACE AND OWN RUNNER
* signoff supplies the models, seed, temperature, supply and cell itself,
* so make decks leaves this block out of its decks.
.lib CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/combined/sky130.lib.spice CACE\{corner\}
.option seed=CACE\{seed\}
.temp CACE\{temperature\}
.param vdd=CACE\{vdd\}
.include CACE\{DUT_path\}
* The curve goes to CACE\{simpath\}, where the ncurve script reads it.
.control
echo > CACE\{filename\}_CACE\{N\}.data
.endc"}
