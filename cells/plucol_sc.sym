v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -80 {}
L 7 -80 -60 -60 -60 {}
L 7 -80 -40 -60 -40 {}
L 7 -80 -20 -60 -20 {}
L 7 60 -60 80 -60 {}
L 7 60 -20 80 -20 {}
L 7 -80 0 -60 0 {}
L 7 -80 20 -60 20 {}
L 7 -80 40 -60 40 {}
L 7 -80 60 -60 60 {}
L 7 60 20 80 20 {}
L 7 60 40 80 40 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=vdd dir=inout}
B 5 -82.5 -42.5 -77.5 -37.5 {name=vss dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=col dir=inout}
B 5 77.5 -62.5 82.5 -57.5 {name=sum dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=out dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=vref dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=p1e dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=p1 dir=in}
B 5 -82.5 57.5 -77.5 62.5 {name=p2 dir=in}
B 5 77.5 17.5 82.5 22.5 {name=p1l dir=in}
B 5 77.5 37.5 82.5 42.5 {name=p2l dir=in}
T {@symname} -50 65 0 0 0.2 0.2 {}
T {@name} -50 -95 0 0 0.2 0.2 {}
T {vdd} -55 -65 0 0 0.15 0.15 {}
T {vss} -55 -45 0 0 0.15 0.15 {}
T {col} -55 -25 0 0 0.15 0.15 {}
T {sum} 55 -65 0 1 0.15 0.15 {}
T {out} 55 -25 0 1 0.15 0.15 {}
T {vref} -55 -5 0 0 0.15 0.15 {}
T {p1e} -55 15 0 0 0.15 0.15 {}
T {p1} -55 35 0 0 0.15 0.15 {}
T {p2} -55 55 0 0 0.15 0.15 {}
T {p1l} 55 15 0 1 0.15 0.15 {}
T {p2l} 55 35 0 1 0.15 0.15 {}
