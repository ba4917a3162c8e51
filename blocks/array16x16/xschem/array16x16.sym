v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -20 100 -20 {}
L 4 -100 1020 100 1020 {}
L 4 -100 -20 -100 1020 {}
L 4 100 -20 100 1020 {}
L 4 -120 0 -100 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=WL0 dir=in}
T {WL0} -95 -5 0 0 0.2 0.2 {}
L 4 -120 20 -100 20 {}
B 5 -122.5 17.5 -117.5 22.5 {name=WL1 dir=in}
T {WL1} -95 15 0 0 0.2 0.2 {}
L 4 -120 40 -100 40 {}
B 5 -122.5 37.5 -117.5 42.5 {name=WL2 dir=in}
T {WL2} -95 35 0 0 0.2 0.2 {}
L 4 -120 60 -100 60 {}
B 5 -122.5 57.5 -117.5 62.5 {name=WL3 dir=in}
T {WL3} -95 55 0 0 0.2 0.2 {}
L 4 -120 80 -100 80 {}
B 5 -122.5 77.5 -117.5 82.5 {name=WL4 dir=in}
T {WL4} -95 75 0 0 0.2 0.2 {}
L 4 -120 100 -100 100 {}
B 5 -122.5 97.5 -117.5 102.5 {name=WL5 dir=in}
T {WL5} -95 95 0 0 0.2 0.2 {}
L 4 -120 120 -100 120 {}
B 5 -122.5 117.5 -117.5 122.5 {name=WL6 dir=in}
T {WL6} -95 115 0 0 0.2 0.2 {}
L 4 -120 140 -100 140 {}
B 5 -122.5 137.5 -117.5 142.5 {name=WL7 dir=in}
T {WL7} -95 135 0 0 0.2 0.2 {}
L 4 -120 160 -100 160 {}
B 5 -122.5 157.5 -117.5 162.5 {name=WL8 dir=in}
T {WL8} -95 155 0 0 0.2 0.2 {}
L 4 -120 180 -100 180 {}
B 5 -122.5 177.5 -117.5 182.5 {name=WL9 dir=in}
T {WL9} -95 175 0 0 0.2 0.2 {}
L 4 -120 200 -100 200 {}
B 5 -122.5 197.5 -117.5 202.5 {name=WL10 dir=in}
T {WL10} -95 195 0 0 0.2 0.2 {}
L 4 -120 220 -100 220 {}
B 5 -122.5 217.5 -117.5 222.5 {name=WL11 dir=in}
T {WL11} -95 215 0 0 0.2 0.2 {}
L 4 -120 240 -100 240 {}
B 5 -122.5 237.5 -117.5 242.5 {name=WL12 dir=in}
T {WL12} -95 235 0 0 0.2 0.2 {}
L 4 -120 260 -100 260 {}
B 5 -122.5 257.5 -117.5 262.5 {name=WL13 dir=in}
T {WL13} -95 255 0 0 0.2 0.2 {}
L 4 -120 280 -100 280 {}
B 5 -122.5 277.5 -117.5 282.5 {name=WL14 dir=in}
T {WL14} -95 275 0 0 0.2 0.2 {}
L 4 -120 300 -100 300 {}
B 5 -122.5 297.5 -117.5 302.5 {name=WL15 dir=in}
T {WL15} -95 295 0 0 0.2 0.2 {}
L 4 -120 320 -100 320 {}
B 5 -122.5 317.5 -117.5 322.5 {name=BL0 dir=inout}
T {BL0} -95 315 0 0 0.2 0.2 {}
L 4 -120 340 -100 340 {}
B 5 -122.5 337.5 -117.5 342.5 {name=BL1 dir=inout}
T {BL1} -95 335 0 0 0.2 0.2 {}
L 4 -120 360 -100 360 {}
B 5 -122.5 357.5 -117.5 362.5 {name=BL2 dir=inout}
T {BL2} -95 355 0 0 0.2 0.2 {}
L 4 -120 380 -100 380 {}
B 5 -122.5 377.5 -117.5 382.5 {name=BL3 dir=inout}
T {BL3} -95 375 0 0 0.2 0.2 {}
L 4 -120 400 -100 400 {}
B 5 -122.5 397.5 -117.5 402.5 {name=BL4 dir=inout}
T {BL4} -95 395 0 0 0.2 0.2 {}
L 4 -120 420 -100 420 {}
B 5 -122.5 417.5 -117.5 422.5 {name=BL5 dir=inout}
T {BL5} -95 415 0 0 0.2 0.2 {}
L 4 -120 440 -100 440 {}
B 5 -122.5 437.5 -117.5 442.5 {name=BL6 dir=inout}
T {BL6} -95 435 0 0 0.2 0.2 {}
L 4 -120 460 -100 460 {}
B 5 -122.5 457.5 -117.5 462.5 {name=BL7 dir=inout}
T {BL7} -95 455 0 0 0.2 0.2 {}
L 4 -120 480 -100 480 {}
B 5 -122.5 477.5 -117.5 482.5 {name=BL8 dir=inout}
T {BL8} -95 475 0 0 0.2 0.2 {}
L 4 -120 500 -100 500 {}
B 5 -122.5 497.5 -117.5 502.5 {name=BL9 dir=inout}
T {BL9} -95 495 0 0 0.2 0.2 {}
L 4 -120 520 -100 520 {}
B 5 -122.5 517.5 -117.5 522.5 {name=BL10 dir=inout}
T {BL10} -95 515 0 0 0.2 0.2 {}
L 4 -120 540 -100 540 {}
B 5 -122.5 537.5 -117.5 542.5 {name=BL11 dir=inout}
T {BL11} -95 535 0 0 0.2 0.2 {}
L 4 -120 560 -100 560 {}
B 5 -122.5 557.5 -117.5 562.5 {name=BL12 dir=inout}
T {BL12} -95 555 0 0 0.2 0.2 {}
L 4 -120 580 -100 580 {}
B 5 -122.5 577.5 -117.5 582.5 {name=BL13 dir=inout}
T {BL13} -95 575 0 0 0.2 0.2 {}
L 4 -120 600 -100 600 {}
B 5 -122.5 597.5 -117.5 602.5 {name=BL14 dir=inout}
T {BL14} -95 595 0 0 0.2 0.2 {}
L 4 -120 620 -100 620 {}
B 5 -122.5 617.5 -117.5 622.5 {name=BL15 dir=inout}
T {BL15} -95 615 0 0 0.2 0.2 {}
L 4 -120 640 -100 640 {}
B 5 -122.5 637.5 -117.5 642.5 {name=BLB0 dir=inout}
T {BLB0} -95 635 0 0 0.2 0.2 {}
L 4 -120 660 -100 660 {}
B 5 -122.5 657.5 -117.5 662.5 {name=BLB1 dir=inout}
T {BLB1} -95 655 0 0 0.2 0.2 {}
L 4 -120 680 -100 680 {}
B 5 -122.5 677.5 -117.5 682.5 {name=BLB2 dir=inout}
T {BLB2} -95 675 0 0 0.2 0.2 {}
L 4 -120 700 -100 700 {}
B 5 -122.5 697.5 -117.5 702.5 {name=BLB3 dir=inout}
T {BLB3} -95 695 0 0 0.2 0.2 {}
L 4 -120 720 -100 720 {}
B 5 -122.5 717.5 -117.5 722.5 {name=BLB4 dir=inout}
T {BLB4} -95 715 0 0 0.2 0.2 {}
L 4 -120 740 -100 740 {}
B 5 -122.5 737.5 -117.5 742.5 {name=BLB5 dir=inout}
T {BLB5} -95 735 0 0 0.2 0.2 {}
L 4 -120 760 -100 760 {}
B 5 -122.5 757.5 -117.5 762.5 {name=BLB6 dir=inout}
T {BLB6} -95 755 0 0 0.2 0.2 {}
L 4 -120 780 -100 780 {}
B 5 -122.5 777.5 -117.5 782.5 {name=BLB7 dir=inout}
T {BLB7} -95 775 0 0 0.2 0.2 {}
L 4 -120 800 -100 800 {}
B 5 -122.5 797.5 -117.5 802.5 {name=BLB8 dir=inout}
T {BLB8} -95 795 0 0 0.2 0.2 {}
L 4 -120 820 -100 820 {}
B 5 -122.5 817.5 -117.5 822.5 {name=BLB9 dir=inout}
T {BLB9} -95 815 0 0 0.2 0.2 {}
L 4 -120 840 -100 840 {}
B 5 -122.5 837.5 -117.5 842.5 {name=BLB10 dir=inout}
T {BLB10} -95 835 0 0 0.2 0.2 {}
L 4 -120 860 -100 860 {}
B 5 -122.5 857.5 -117.5 862.5 {name=BLB11 dir=inout}
T {BLB11} -95 855 0 0 0.2 0.2 {}
L 4 -120 880 -100 880 {}
B 5 -122.5 877.5 -117.5 882.5 {name=BLB12 dir=inout}
T {BLB12} -95 875 0 0 0.2 0.2 {}
L 4 -120 900 -100 900 {}
B 5 -122.5 897.5 -117.5 902.5 {name=BLB13 dir=inout}
T {BLB13} -95 895 0 0 0.2 0.2 {}
L 4 -120 920 -100 920 {}
B 5 -122.5 917.5 -117.5 922.5 {name=BLB14 dir=inout}
T {BLB14} -95 915 0 0 0.2 0.2 {}
L 4 -120 940 -100 940 {}
B 5 -122.5 937.5 -117.5 942.5 {name=BLB15 dir=inout}
T {BLB15} -95 935 0 0 0.2 0.2 {}
L 4 -120 960 -100 960 {}
B 5 -122.5 957.5 -117.5 962.5 {name=VDD dir=inout}
T {VDD} -95 955 0 0 0.2 0.2 {}
L 4 -120 980 -100 980 {}
B 5 -122.5 977.5 -117.5 982.5 {name=VSS dir=inout}
T {VSS} -95 975 0 0 0.2 0.2 {}
T {@name} -100 -40 0 0 0.2 0.2 {}
T {@symname} 0 -40 0 0 0.2 0.2 {}
