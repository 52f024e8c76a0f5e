v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval(.include [file dirname [abs_sym_path cfamp.sym]]/cfamp.spice)"
}
V {}
S {}
E {}
L 4 -120 -100 120 -100 {}
L 4 120 -100 120 100 {}
L 4 120 100 -120 100 {}
L 4 -120 100 -120 -100 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
L 4 -140 -70 -120 -70 {}
L 4 -140 -40 -120 -40 {}
L 4 -140 -10 -120 -10 {}
L 4 -140 20 -120 20 {}
L 4 -140 50 -120 50 {}
L 4 -140 80 -120 80 {}
L 4 120 0 140 0 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
B 5 -142.5 -72.5 -137.5 -67.5 {name=vin dir=in}
B 5 -142.5 -42.5 -137.5 -37.5 {name=vcm dir=in}
B 5 -142.5 -12.5 -137.5 -7.5 {name=iref dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=reset dir=in}
B 5 -142.5 47.5 -137.5 52.5 {name=acquire dir=in}
B 5 -142.5 77.5 -137.5 82.5 {name=gain dir=in}
B 5 137.5 -2.5 142.5 2.5 {name=out dir=out}
T {vdd} 5 -95 0 0 0.2 0.2 {}
T {vss} 5 80 0 0 0.2 0.2 {}
T {vin} -115 -78 0 0 0.2 0.2 {}
T {vcm} -115 -48 0 0 0.2 0.2 {}
T {iref} -115 -18 0 0 0.2 0.2 {}
T {reset} -115 12 0 0 0.2 0.2 {}
T {acquire} -115 42 0 0 0.2 0.2 {}
T {gain} -115 72 0 0 0.2 0.2 {}
T {out} 115 -8 0 1 0.2 0.2 {}
T {@symname} -30 -20 0 0 0.3 0.3 {}
T {@name} 125 -120 0 0 0.2 0.2 {}
T {x100 / x50} -30 10 0 0 0.2 0.2 {}
