* A Vret with a unit where vret.spice holds a number, for tests/test_railsize.py.
* run: drv-cell6t-tt@27+ss@27+ff@27+sf@27+fs@27+tt@-40+ss@-40+sf@-40+ff@125+fs@125-extracted-own-mc40-seed7
* command: ligret drv cell6t --corners tt,ss,ff,sf,fs --temps tt@-40,ss@-40,sf@-40,ff@125,fs@125 --mc 40 --seed 7 --netlist extracted --engine own --cells 65536
.param vret_floor=0.430
.param vret=0.48V
