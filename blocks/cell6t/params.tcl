# Device sizes in um, read by layout/cell6t.tcl; the schematic carries the same values.
set pd_w 0.84
set pd_l 0.30
set pg_w 0.42
set pg_l 0.30
set pu_w 0.42
set pu_l 0.30
