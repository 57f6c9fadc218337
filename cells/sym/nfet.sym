v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=nmos
format="@spiceprefix@name @pinlist sg13_lv_nmos w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
template="name=M1
w=1u
l=0.13u
ng=1
m=1
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
spiceprefix=X
"
}
V {}
S {}
E {}
L 4 0 -30 0 30 {}
L 4 -10 -20 -10 20 {}
L 4 -20 0 -10 0 {}
L 4 0 -20 20 -20 {}
L 4 0 20 20 20 {}
L 4 20 -30 20 -20 {}
L 4 20 20 20 30 {}
L 4 0 0 20 0 {}
L 4 8 16 14 20 {}
L 4 8 24 14 20 {}
B 5 17.5 -32.5 22.5 -27.5 {name=d dir=inout}
B 5 -22.5 -2.5 -17.5 2.5 {name=g dir=in}
B 5 17.5 27.5 22.5 32.5 {name=s dir=inout}
B 5 17.5 -2.5 22.5 2.5 {name=b dir=inout}
T {@name} 25 -20 0 0 0.2 0.2 {}
T {w=@w l=@l ng=@ng m=@m} 25 5 0 0 0.15 0.15 {}
