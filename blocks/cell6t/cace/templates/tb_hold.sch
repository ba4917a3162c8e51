v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 1040 -240 1080 -240 {lab=bl}
N 1240 -240 1280 -240 {lab=blb}
N 1040 -200 1080 -200 {lab=wl}
N 1160 -320 1160 -280 {lab=vcell}
N 0 -250 0 -230 {lab=vcell}
N 120 -250 120 -230 {lab=wl}
N 240 -250 240 -230 {lab=bl}
N 360 -250 360 -230 {lab=blb}
N 480 -260 480 -230 {lab=forceq}
N 480 -260 600 -260 {lab=forceq}
N 600 -260 600 -230 {lab=forceq}
N 720 -260 720 -230 {lab=forceqb}
N 720 -260 840 -260 {lab=forceqb}
N 840 -260 840 -230 {lab=forceqb}
N 600 -170 600 -150 {lab=xdut.q}
N 840 -170 840 -150 {lab=xdut.qb}
C {cell6t.sym} 1160 -200 0 0 {name=xdut}
C {lab_pin.sym} 1040 -240 0 0 {name=p1 sig_type=std_logic lab=bl}
C {lab_pin.sym} 1280 -240 0 1 {name=p2 sig_type=std_logic lab=blb}
C {lab_pin.sym} 1040 -200 0 0 {name=p3 sig_type=std_logic lab=wl}
C {lab_pin.sym} 1160 -320 0 1 {name=p4 sig_type=std_logic lab=vcell}
C {gnd.sym} 1160 -120 0 0 {name=l5 lab=0}
C {vsource.sym} 0 -200 0 0 {name=vsup value="dc \{vdd\}" savecurrent=false}
C {lab_pin.sym} 0 -250 0 1 {name=p6 sig_type=std_logic lab=vcell}
C {gnd.sym} 0 -170 0 0 {name=l7 lab=0}
C {vsource.sym} 120 -200 0 0 {name=vwl value="dc 0" savecurrent=false}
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
C {vsource.sym} 720 -200 0 0 {name=vforceqb value="dc 0" savecurrent=false}
C {gnd.sym} 720 -170 0 0 {name=l17 lab=0}
C {lab_pin.sym} 720 -260 0 0 {name=p18 sig_type=std_logic lab=forceqb}
C {res.sym} 600 -200 0 0 {name=rforceq value=1e15 m=1}
C {lab_pin.sym} 600 -150 0 1 {name=p16 sig_type=std_logic lab=xdut.q}
C {res.sym} 840 -200 0 0 {name=rforceqb value=1e15 m=1}
C {lab_pin.sym} 840 -150 0 1 {name=p19 sig_type=std_logic lab=xdut.qb}
C {code_shown.sym} 0 0 0 0 {name=commands only_toplevel=false value=".option gmin=1e-15
* The first and last supply of the butterflies in V, as CACE hands over a
* condition given in mV. The cace block overrides them.
.param hold_from=0.05
.param hold_to=0.8
.csparam hold_from=\{hold_from\}
.csparam hold_to=\{hold_to\}

.control
* The loop is broken by forcing one storage node through 1 mOhm, so the other
* half of the cell only loads the source.
set wr_singlescale
set wr_vecnames
* HOLD BUTTERFLIES
* The supply and both bit lines step from hold_from to hold_to in 10 mV by
* alter, without a reset, so every curve comes from the same mismatch draw. The
* sweep step is the supply over 200, which resolves a lobe of a few mV near the
* DRV. A supply's curves do not depend on the range around it.
* The files are named in whole mV, so the loop counts in mV.
let first = nint(hold_from * 1000)
let last = nint(hold_to * 1000)
set millivolts = \\"$&first\\"
set last = \\"$&last\\"
while $millivolts le $last
  let supply = $millivolts / 1000
  let step = supply / 200
  set supply = \\"$&supply\\"
  set step = \\"$&step\\"
  alter @vsup[dc] = $supply
  alter @vbl[dc] = $supply
  alter @vblb[dc] = $supply
  alter rforceq 1e-3
  dc vforceq 0 $supply $step
  wrdata hold_\{$millivolts\}mv_fwd.dat v(xdut.qb)
  destroy all
  alter rforceq 1e15
  alter rforceqb 1e-3
  dc vforceqb 0 $supply $step
  wrdata hold_\{$millivolts\}mv_rev.dat v(xdut.q)
  destroy all
  alter rforceqb 1e15
  let next = $millivolts + 10
  set millivolts = \\"$&next\\"
end
.endc"}
C {code_shown.sym} 1400 0 0 0 {name=cace only_toplevel=false spice_ignore="tcleval([info exists ::signoff_deck])" value="* CACE AND OWN RUNNER
* signoff supplies the models, seed, temperature, supply and cell itself,
* so make decks leaves this block out of its decks.
.lib CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/combined/sky130.lib.spice CACE\{corner\}
.option seed=CACE\{seed\}
.temp CACE\{temperature\}
.param vdd=CACE\{vdd\}
* The first and last supply of the butterflies, in V.
.param hold_from=CACE\{hold_from\}
.param hold_to=CACE\{hold_to\}
.include CACE\{DUT_path\}
* The curves go to CACE\{simpath\}, where the hold script reads them.
.control
echo > CACE\{filename\}_CACE\{N\}.data
.endc"}
