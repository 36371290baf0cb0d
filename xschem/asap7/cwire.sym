v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=capacitor
format="@name @pinlist \{cwire*cscale\}"
template="name=CW1"
}
V {}
S {}
E {}
L 4 0 -10 0 10 {}
L 4 -5 10 5 10 {}
B 5 -2.5 -12.5 2.5 -7.5 {name=p dir=inout}
B 5 -2.5 7.5 2.5 12.5 {name=m dir=inout}
T {wire} 5 -5 0 0 0.15 0.15 {}
