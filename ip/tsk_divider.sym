v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -20 80 60 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vout dir=inout}
T {vout} -75 -6 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=vss dir=inout}
T {vss} -75 14 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=vdiv dir=inout}
T {vdiv} -75 34 0 0 0.2 0.2 {}
T {@symname} -75 -60 0 0 0.3 0.3 {}
T {@name} -75 -40 0 0 0.3 0.3 {}
