v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 -60 60 60 60 {}
L 4 -60 -60 -60 60 {}
L 4 60 -60 60 60 {}
L 4 0 -80 0 -60 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
T {VDD} 5 -55 0 0 0.2 0.2 {}
L 4 0 80 0 60 {}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {VSS} 5 35 0 0 0.2 0.2 {}
L 4 80 0 60 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=VRAIL dir=out}
T {VRAIL} 55 -5 0 1 0.2 0.2 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=STBY dir=in}
T {STBY} -55 -5 0 0 0.2 0.2 {}
T {@name} -60 -80 0 0 0.2 0.2 {}
T {@symname} -30 20 0 0 0.2 0.2 {}
