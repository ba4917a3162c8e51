# Written by ligret rail stbyrail (ladder counts, header fingers, tail) and by hand (the rest, from the probes in doc/stbyrail.md). Widths, lengths and capacitor sides in um.
# xschem/make_stbyrail.py reads it for the schematic, and the layout script will read it too.
set seg_w 0.35
set seg_l 1000
set upper_segments 66
set lower_segments 26
set bias_segments 38
set header_w 2
set header_l 1
set header_fingers 2
set driver_w 0.42
set driver_l 8
set tail_w 4
set reference_w 0.5
set decap_side 140
set feedforward_side 64
set feedback_side 70
set reference_cap_side 30
