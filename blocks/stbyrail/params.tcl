# Written by ligret rail stbyrail (ladder counts, header fingers, tail); the other sizes are set here from the probes in doc/stbyrail.md. Widths, lengths and capacitor sides in um.
# xschem/make_stbyrail.py reads it for the schematic and layout/stbyrail.tcl for the layout. Each capacitor is a number of square MIM units.
set seg_w 0.35
set seg_l 1000
set upper_segments 64
set lower_segments 26
set bias_segments 38
set header_w 2
set header_l 1
set header_fingers 2
set driver_w 2.5
set driver_l 8
set tail_w 4
set reference_w 8
set decap_side 28
set decap_units 25
set feedforward_side 16
set feedforward_units 16
set feedback_side 14
set feedback_units 25
set reference_cap_side 30
set miller_side 30
set miller_units 2
set adaptive_w 0.84
set boost_w 4
set filter_segments 8
set filter_cap_side 30
set filter_cap_units 4
