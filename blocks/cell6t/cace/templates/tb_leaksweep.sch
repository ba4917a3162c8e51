v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 560 -240 600 -240 {lab=bl}
N 760 -240 800 -240 {lab=blb}
N 560 -200 600 -200 {lab=wl}
N 680 -320 680 -280 {lab=vcell}
N 0 -250 0 -230 {lab=vcell}
N 120 -250 120 -230 {lab=wl}
N 240 -250 240 -230 {lab=bl}
N 400 -250 400 -230 {lab=blb}
C {cell6t.sym} 680 -200 0 0 {name=xdut}
C {lab_pin.sym} 560 -240 0 0 {name=p1 sig_type=std_logic lab=bl}
C {lab_pin.sym} 800 -240 0 1 {name=p2 sig_type=std_logic lab=blb}
C {lab_pin.sym} 560 -200 0 0 {name=p3 sig_type=std_logic lab=wl}
C {lab_pin.sym} 680 -320 0 1 {name=p4 sig_type=std_logic lab=vcell}
C {gnd.sym} 680 -120 0 0 {name=l5 lab=0}
C {vsource.sym} 0 -200 0 0 {name=vsup value="dc \{vdd\}" savecurrent=false}
C {lab_pin.sym} 0 -250 0 1 {name=p6 sig_type=std_logic lab=vcell}
C {gnd.sym} 0 -170 0 0 {name=l7 lab=0}
C {vsource.sym} 120 -200 0 0 {name=vwl value="dc 0" savecurrent=false}
C {lab_pin.sym} 120 -250 0 1 {name=p8 sig_type=std_logic lab=wl}
C {gnd.sym} 120 -170 0 0 {name=l9 lab=0}
C {vcvs.sym} 240 -200 0 0 {name=ebl value=1}
C {lab_pin.sym} 240 -250 0 1 {name=p10 sig_type=std_logic lab=bl}
C {gnd.sym} 240 -170 0 0 {name=l11 lab=0}
C {lab_pin.sym} 200 -220 0 0 {name=p12 sig_type=std_logic lab=vcell}
C {gnd.sym} 200 -180 0 0 {name=l13 lab=0}
C {vcvs.sym} 400 -200 0 0 {name=eblb value=1}
C {lab_pin.sym} 400 -250 0 1 {name=p14 sig_type=std_logic lab=blb}
C {gnd.sym} 400 -170 0 0 {name=l15 lab=0}
C {lab_pin.sym} 360 -220 0 0 {name=p16 sig_type=std_logic lab=vcell}
C {gnd.sym} 360 -180 0 0 {name=l17 lab=0}
C {code_shown.sym} 0 0 0 0 {name=commands only_toplevel=false value=".param stored_q=0
.nodeset v(xdut.q)=\{stored_q\} v(xdut.qb)=\{1.8 - stored_q\}
.option gmin=1e-15

.control
* The bit lines follow the supply through ebl and eblb. The nodeset chooses the
* state at the first point, and each later point starts from the one before, so
* the sweep carries the stored state down until the cell loses it. The sweep
* starts at 1.8 V whatever the vdd condition, and so does the nodeset.
set wr_singlescale
set wr_vecnames
* LEAKAGE AGAINST SUPPLY
foreach state 0 1
  if $state = 1
    alterparam stored_q = 1.8
    reset
  end
  dc vsup 1.8 0.05 -0.001
  let current = -(i(vsup) + i(ebl) + i(eblb))
  wrdata leaksweep_q\{$state\}.dat current v(xdut.q) v(xdut.qb)
  destroy all
end
.endc"}
C {code_shown.sym} 1400 0 0 0 {name=cace only_toplevel=false spice_ignore="tcleval([info exists ::signoff_deck])" value="* CACE AND OWN RUNNER
* signoff supplies the models, seed, temperature, supply and cell itself,
* so make decks leaves this block out of its decks.
.lib CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/combined/sky130.lib.spice CACE\{corner\}
.option seed=CACE\{seed\}
.temp CACE\{temperature\}
.param vdd=CACE\{vdd\}
.include CACE\{DUT_path\}
* The sweeps go to CACE\{simpath\}, where the leaksweep script reads them.
.control
echo > CACE\{filename\}_CACE\{N\}.data
.endc"}
