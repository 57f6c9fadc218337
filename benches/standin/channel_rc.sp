* DEVELOPMENT STAND-IN, NOT THE PROJECT'S CHANNEL: a lossless 1 ns line and an RC ladder a side, with
* 200 fF at each end, for developing benches/lane.py before channel/channel.sp exists. Used only by
* `benches/lane.py --standin` (or --standin-channel). channel15: 2 x 20 ohm, 2 x 10 pF a side,
* about 13 dB at 750 MHz (ac, 50 ohm source and load a side); channel18: 2 x 25 ohm, 2 x 12 pF, about 16 dB.
.subckt channel15 txp txn rxp rxn gnd
xp txp rxp gnd sb_chside r=20 c=20p
xn txn rxn gnd sb_chside r=20 c=20p
.ends channel15
.subckt channel18 txp txn rxp rxn gnd
xp txp rxp gnd sb_chside r=25 c=24p
xn txn rxn gnd sb_chside r=25 c=24p
.ends channel18
.subckt sb_chside a b gnd r=20 c=20p
ca a gnd 200f
t1 a gnd m gnd z0=50 td=1n
r1 m m1 {r}
c1 m1 gnd {c/2}
r2 m1 b {r}
c2 b gnd {c/2}
cb b gnd 200f
.ends sb_chside
