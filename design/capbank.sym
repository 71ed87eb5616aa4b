v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -80 40 -80 {}
L 4 -40 80 40 80 {}
L 4 -40 -80 -40 80 {}
L 4 40 -80 40 80 {}
B 5 -62.5 -62.5 -57.5 -57.5 {name=pix dir=inout}
L 4 -60 -60 -40 -60 {}
B 5 -62.5 -42.5 -57.5 -37.5 {name=ref dir=inout}
L 4 -60 -40 -40 -40 {}
B 5 57.5 -62.5 62.5 -57.5 {name=inp dir=inout}
L 4 40 -60 60 -60 {}
B 5 57.5 -42.5 62.5 -37.5 {name=inn dir=inout}
L 4 40 -40 60 -40 {}
B 5 57.5 -22.5 62.5 -17.5 {name=outp dir=inout}
L 4 40 -20 60 -20 {}
B 5 57.5 -2.5 62.5 2.5 {name=outn dir=inout}
L 4 40 0 60 0 {}
B 5 -62.5 57.5 -57.5 62.5 {name=vssa dir=inout}
L 4 -60 60 -40 60 {}
T {@symname} -30 -100 0 0 0.2 0.2 {}
T {@name} -30 85 0 0 0.2 0.2 {}
