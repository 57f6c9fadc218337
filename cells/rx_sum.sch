v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {rx_sum: CML DFE summer (one per phase): degenerated input pair, three tap pairs a/b and the DAC currents on one rppd load
Ports: inp inn t1p t1n t2p t2n t3p t3n outp outn thp thn tail0 t1a t1b t2a t2b t3a t3b vbn vdd vss
 inp inn: CTLE output (CM 1.05 V tt). tNp tNn: CML tap data (high vdd, low vdd - 0.3 V). outp outn: output.
 thp thn: outp outn through RSP/RSN, for the error sampler (the threshold DACs sink current here).
 tail0: source node of MI1 (its tail MTP is inside; the port is for probing). tNa tNb: tap-pair tails, fed
 by rx_idac (outp -> tNa, outn -> tNb). The offset DACs tie their outp/outn straight onto outp/outn.
Topology and polarity: inp high pulls outn low (outp follows inp). Split tails MTP (tail0) and MTN (sn) with
 RDG between the sources (source degeneration). Pair a of tap N (tNp -> outp, tNn -> outn) subtracts the
 tap's data, pair b (tNp -> outn, tNn -> outp) adds it: DAC sign 0 = subtract.
Sizes and reasons:
 MTP/MTN 2 units each of the rx_bias unit B (nfet 16u/0.5u ng=8 on vbn2): 200 uA a side nominal (182 uA tt,
  159 uA slow, 197 uA fast from the unit's 91 / 80 / 98 uA, rx_bias header); vdsat 0.20 V at slow, and the
  sources sit at 0.39 V there (benches/blk_headroom.sp), so both stay in saturation.
 MI1/MI2 12u/0.13u ng=4: a low Vgs (sources 0.44 V tt at the 1.05 V input CM) for the tails' headroom.
 RDG rppd w=1u l=1.89u (557 ohm): the pair steers its 2 x 200 uA linearly over about +-0.3 V; gain about
  2 RL / (RDG + 2/gm).
 RLP/RLN rppd w=1u l=2.86u (810 ohm): gain near 1 with RDG; the pair's own drop about 0.15 V at tt; output limit about
  +-0.32 V (2 x 200 uA x 810 ohm).
 No common-mode bleed: the constant threshold current (two cells' full scale, about 88 uA a side at tt,
  from rx_dfe and the odd summer's dummies in rx_tap1) lowers the output CM by a fixed 71 mV at tt.
 M1A*/M1B* 4u/0.13u ng=2: steer the tap-1 current (two rx_idac, up to 97 uA) with 0.6 Vppd data;
  M2*/M3* 2u/0.13u ng=2 for up to 24 uA. Small widths keep the output node light.
 RSP/RSN rppd w=0.5u l=4.94u (2.7 kohm): threshold step 4.0 mV for two 0.70 uA units (benches/blk_dac.sp).
Figures (benches/blk_sum_dc.sp: inputs through 540 ohm at the CTLE's output CM, the even summer in rx_dfe
 with its real samplers; tt / slow / fast):
 corner  gain   1 dB in  1 dB out  out limit  out CM (codes 0)  in CM
 tt      0.934  300 mV   249 mV    317 mV     0.975 V           1.055 V
 slow    0.877  305 mV   238 mV    298 mV     0.931 V           0.999 V
 fast    0.969  290 mV   250 mV    322 mV     1.028 V           1.117 V
 Against the data level (lane zero-tap runs of the codes table in benches/lane.py): h0 105-117 mV at the
 output and a peak summer input of about 180 mV, inside the 1 dB point at every corner.
 Tails (benches/blk_headroom.sp, t1 32 t2 16 t3 16 off 8 th 40): vds - vdsat 0.28 V tt, 0.20 V slow, 0.37 V fast.
DAC steps at the output and common-mode shifts: rx_idac header (benches/blk_dac.sp).
Tap-one loop delay (benches/blk_loop.sp, rx_dfe, data latch clock 50 % to 90 % of the tap-1 step at the other
 summer's output, worse of both phases and directions, 40 mV inputs, t1 = 16): 272 ps (0.41 UI) tt, 347 ps (0.52 UI) slow,
 212 ps (0.32 UI) fast.} -1340 -1240 0 0 0.3 0.3 {}
T {tap 1, pair a (subtracts)} -440 20 0 0 0.25 0.25 {hcenter=true}
T {tap 1, pair b (adds)} 440 20 0 0 0.25 0.25 {hcenter=true}
T {tap 2, pair a (subtracts)} -840 20 0 0 0.25 0.25 {hcenter=true}
T {tap 2, pair b (adds)} 840 20 0 0 0.25 0.25 {hcenter=true}
T {tap 3, pair a (subtracts)} -1240 20 0 0 0.25 0.25 {hcenter=true}
T {tap 3, pair b (adds)} 1240 20 0 0 0.25 0.25 {hcenter=true}
N -220 -440 -140 -440 {lab=vdd}
N -140 -440 140 -440 {lab=vdd}
N -140 -380 -140 -280 {lab=outn}
N -140 -280 -140 -210 {lab=outn}
N 140 -380 140 -340 {lab=outp}
N 140 -340 140 -210 {lab=outp}
N -540 -210 -540 -340 {lab=outp}
N -340 -210 -340 -280 {lab=outn}
N 340 -210 340 -340 {lab=outp}
N 540 -210 540 -280 {lab=outn}
N -940 -210 -940 -340 {lab=outp}
N -740 -210 -740 -280 {lab=outn}
N 740 -210 740 -340 {lab=outp}
N 940 -210 940 -280 {lab=outn}
N -1340 -210 -1340 -340 {lab=outp}
N -1140 -210 -1140 -280 {lab=outn}
N 1140 -210 1140 -340 {lab=outp}
N 1340 -210 1340 -280 {lab=outn}
N -1340 -340 -1240 -340 {lab=outp}
N -1240 -340 -940 -340 {lab=outp}
N -940 -340 -540 -340 {lab=outp}
N -540 -340 140 -340 {lab=outp}
N 140 -340 340 -340 {lab=outp}
N 340 -340 740 -340 {lab=outp}
N 740 -340 1140 -340 {lab=outp}
N 1140 -340 1460 -340 {lab=outp}
N 1460 -340 1500 -340 {lab=outp}
N -1140 -280 -1040 -280 {lab=outn}
N -1040 -280 -740 -280 {lab=outn}
N -740 -280 -340 -280 {lab=outn}
N -340 -280 -140 -280 {lab=outn}
N -140 -280 540 -280 {lab=outn}
N 540 -280 940 -280 {lab=outn}
N 940 -280 1340 -280 {lab=outn}
N 1340 -280 1460 -280 {lab=outn}
N 1460 -280 1500 -280 {lab=outn}
N 1460 -340 1460 -400 {lab=outp}
N 1460 -280 1460 -200 {lab=outn}
N 1560 -340 1640 -340 {lab=thp}
N 1560 -280 1640 -280 {lab=thn}
N -140 -150 -140 -110 {lab=tail0}
N -140 -110 -140 -70 {lab=tail0}
N 140 -150 140 -110 {lab=sn}
N 140 -110 140 -70 {lab=sn}
N -140 -110 -30 -110 {lab=tail0}
N 30 -110 90 -110 {lab=sn}
N 90 -110 140 -110 {lab=sn}
N -140 -110 -220 -110 {lab=tail0}
N -140 -40 -140 -10 {lab=vss}
N -140 -10 -140 30 {lab=vss}
N 140 -40 140 -10 {lab=vss}
N 140 -10 140 30 {lab=vss}
N -220 30 -140 30 {lab=vss}
N -140 30 140 30 {lab=vss}
N -140 -180 -100 -180 {lab=vss}
N 140 -180 100 -180 {lab=vss}
N -540 -180 -500 -180 {lab=vss}
N -340 -180 -380 -180 {lab=vss}
N 540 -180 500 -180 {lab=vss}
N 340 -180 380 -180 {lab=vss}
N -940 -180 -900 -180 {lab=vss}
N -740 -180 -780 -180 {lab=vss}
N 940 -180 900 -180 {lab=vss}
N 740 -180 780 -180 {lab=vss}
N -1340 -180 -1300 -180 {lab=vss}
N -1140 -180 -1180 -180 {lab=vss}
N 1340 -180 1300 -180 {lab=vss}
N 1140 -180 1180 -180 {lab=vss}
N -540 -150 -540 -120 {lab=t1a}
N -540 -120 -440 -120 {lab=t1a}
N -440 -120 -340 -120 {lab=t1a}
N -340 -120 -340 -150 {lab=t1a}
N -440 -120 -440 -40 {lab=t1a}
N 340 -150 340 -120 {lab=t1b}
N 340 -120 440 -120 {lab=t1b}
N 440 -120 540 -120 {lab=t1b}
N 540 -120 540 -150 {lab=t1b}
N 440 -120 440 -40 {lab=t1b}
N -940 -150 -940 -120 {lab=t2a}
N -940 -120 -840 -120 {lab=t2a}
N -840 -120 -740 -120 {lab=t2a}
N -740 -120 -740 -150 {lab=t2a}
N -840 -120 -840 -40 {lab=t2a}
N 740 -150 740 -120 {lab=t2b}
N 740 -120 840 -120 {lab=t2b}
N 840 -120 940 -120 {lab=t2b}
N 940 -120 940 -150 {lab=t2b}
N 840 -120 840 -40 {lab=t2b}
N -1340 -150 -1340 -120 {lab=t3a}
N -1340 -120 -1240 -120 {lab=t3a}
N -1240 -120 -1140 -120 {lab=t3a}
N -1140 -120 -1140 -150 {lab=t3a}
N -1240 -120 -1240 -40 {lab=t3a}
N 1140 -150 1140 -120 {lab=t3b}
N 1140 -120 1240 -120 {lab=t3b}
N 1240 -120 1340 -120 {lab=t3b}
N 1340 -120 1340 -150 {lab=t3b}
N 1240 -120 1240 -40 {lab=t3b}
C {ipin.sym} -180 -180 0 0 {name=p1 lab=inp}
C {ipin.sym} 180 -180 0 1 {name=p2 lab=inn}
C {ipin.sym} -580 -180 0 0 {name=p3 lab=t1p}
C {ipin.sym} 300 -180 0 0 {name=p4 lab=t1n}
C {ipin.sym} -980 -180 0 0 {name=p5 lab=t2p}
C {ipin.sym} 700 -180 0 0 {name=p6 lab=t2n}
C {ipin.sym} -1380 -180 0 0 {name=p7 lab=t3p}
C {ipin.sym} 1100 -180 0 0 {name=p8 lab=t3n}
C {opin.sym} 1460 -400 3 0 {name=p9 lab=outp}
C {opin.sym} 1460 -200 1 0 {name=p10 lab=outn}
C {opin.sym} 1640 -340 0 0 {name=p11 lab=thp}
C {opin.sym} 1640 -280 0 0 {name=p12 lab=thn}
C {iopin.sym} -220 -110 0 1 {name=p13 lab=tail0}
C {iopin.sym} -440 -40 1 0 {name=p14 lab=t1a}
C {iopin.sym} 440 -40 1 0 {name=p15 lab=t1b}
C {iopin.sym} -840 -40 1 0 {name=p16 lab=t2a}
C {iopin.sym} 840 -40 1 0 {name=p17 lab=t2b}
C {iopin.sym} -1240 -40 1 0 {name=p18 lab=t3a}
C {iopin.sym} 1240 -40 1 0 {name=p19 lab=t3b}
C {ipin.sym} -180 -40 0 0 {name=p20 lab=vbn}
C {iopin.sym} -220 -440 0 1 {name=p21 lab=vdd}
C {iopin.sym} -220 30 0 1 {name=p22 lab=vss}
C {sg13g2_pr/rppd.sym} 140 -410 0 0 {name=RLP w=1u l=2.86u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {sg13g2_pr/rppd.sym} -140 -410 0 1 {name=RLN w=1u l=2.86u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1530 -340 3 0 {name=RSP w=0.5u l=4.94u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1530 -280 3 1 {name=RSN w=0.5u l=4.94u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {sym/nfet.sym} -160 -180 0 0 {name=MI1 w=12u l=0.13u ng=4 m=1 as=3.18p ad=2.28p ps=20.12u pd=13.52u}
C {sym/nfet.sym} 160 -180 0 1 {name=MI2 w=12u l=0.13u ng=4 m=1 as=3.18p ad=2.28p ps=20.12u pd=13.52u}
C {sg13g2_pr/rppd.sym} 0 -110 3 1 {name=RDG w=1u l=1.89u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {sym/nfet.sym} -160 -40 0 0 {name=MTP w=16u l=0.5u ng=8 m=2 as=3.64p ad=3.04p ps=23.64u pd=19.04u}
C {sym/nfet.sym} 160 -40 0 1 {name=MTN w=16u l=0.5u ng=8 m=2 as=3.64p ad=3.04p ps=23.64u pd=19.04u}
C {sym/nfet.sym} -560 -180 0 0 {name=M1A1 w=4u l=0.13u ng=2 m=1 as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {sym/nfet.sym} -320 -180 0 1 {name=M1A2 w=4u l=0.13u ng=2 m=1 as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {sym/nfet.sym} 560 -180 0 1 {name=M1B1 w=4u l=0.13u ng=2 m=1 as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {sym/nfet.sym} 320 -180 0 0 {name=M1B2 w=4u l=0.13u ng=2 m=1 as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {sym/nfet.sym} -960 -180 0 0 {name=M2A1 w=2u l=0.13u ng=2 m=1 as=0.68p ad=0.38p ps=5.36u pd=2.76u}
C {sym/nfet.sym} -720 -180 0 1 {name=M2A2 w=2u l=0.13u ng=2 m=1 as=0.68p ad=0.38p ps=5.36u pd=2.76u}
C {sym/nfet.sym} 960 -180 0 1 {name=M2B1 w=2u l=0.13u ng=2 m=1 as=0.68p ad=0.38p ps=5.36u pd=2.76u}
C {sym/nfet.sym} 720 -180 0 0 {name=M2B2 w=2u l=0.13u ng=2 m=1 as=0.68p ad=0.38p ps=5.36u pd=2.76u}
C {sym/nfet.sym} -1360 -180 0 0 {name=M3A1 w=2u l=0.13u ng=2 m=1 as=0.68p ad=0.38p ps=5.36u pd=2.76u}
C {sym/nfet.sym} -1120 -180 0 1 {name=M3A2 w=2u l=0.13u ng=2 m=1 as=0.68p ad=0.38p ps=5.36u pd=2.76u}
C {sym/nfet.sym} 1360 -180 0 1 {name=M3B1 w=2u l=0.13u ng=2 m=1 as=0.68p ad=0.38p ps=5.36u pd=2.76u}
C {sym/nfet.sym} 1120 -180 0 0 {name=M3B2 w=2u l=0.13u ng=2 m=1 as=0.68p ad=0.38p ps=5.36u pd=2.76u}
C {lab_wire.sym} -1240 -340 0 0 {name=l1 sig_type=std_logic lab=outp}
C {lab_wire.sym} -1040 -280 0 0 {name=l2 sig_type=std_logic lab=outn}
C {lab_wire.sym} 90 -110 0 0 {name=l3 sig_type=std_logic lab=sn}
C {lab_pin.sym} 180 -40 0 1 {name=l4 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -100 -180 0 1 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 100 -180 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} -500 -180 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} -380 -180 0 0 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 -180 0 0 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 -180 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} -900 -180 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} -780 -180 0 0 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 -180 0 0 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 -180 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1300 -180 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1180 -180 0 0 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 -180 0 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 -180 0 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} -300 -180 0 1 {name=l19 sig_type=std_logic lab=t1n}
C {lab_pin.sym} 580 -180 0 1 {name=l20 sig_type=std_logic lab=t1p}
C {lab_pin.sym} -700 -180 0 1 {name=l21 sig_type=std_logic lab=t2n}
C {lab_pin.sym} 980 -180 0 1 {name=l22 sig_type=std_logic lab=t2p}
C {lab_pin.sym} -1100 -180 0 1 {name=l23 sig_type=std_logic lab=t3n}
C {lab_pin.sym} 1380 -180 0 1 {name=l24 sig_type=std_logic lab=t3p}
