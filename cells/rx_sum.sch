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
 212 ps (0.32 UI) fast.} -400 -2000 0 0 0.3 0.3 {}
C {ipin.sym} -600 300 0 0 {name=p1 lab=inp}
C {ipin.sym} -600 340 0 0 {name=p2 lab=inn}
C {ipin.sym} -600 380 0 0 {name=p3 lab=t1p}
C {ipin.sym} -600 420 0 0 {name=p4 lab=t1n}
C {ipin.sym} -600 460 0 0 {name=p5 lab=t2p}
C {ipin.sym} -600 500 0 0 {name=p6 lab=t2n}
C {ipin.sym} -600 540 0 0 {name=p7 lab=t3p}
C {ipin.sym} -600 580 0 0 {name=p8 lab=t3n}
C {opin.sym} -600 620 0 0 {name=p9 lab=outp}
C {opin.sym} -600 660 0 0 {name=p10 lab=outn}
C {opin.sym} -600 700 0 0 {name=p11 lab=thp}
C {opin.sym} -600 740 0 0 {name=p12 lab=thn}
C {iopin.sym} -600 780 0 0 {name=p13 lab=tail0}
C {iopin.sym} -600 820 0 0 {name=p14 lab=t1a}
C {iopin.sym} -600 860 0 0 {name=p15 lab=t1b}
C {iopin.sym} -600 900 0 0 {name=p16 lab=t2a}
C {iopin.sym} -600 940 0 0 {name=p17 lab=t2b}
C {iopin.sym} -600 980 0 0 {name=p18 lab=t3a}
C {iopin.sym} -600 1020 0 0 {name=p19 lab=t3b}
C {ipin.sym} -600 1060 0 0 {name=p20 lab=vbn}
C {iopin.sym} -600 1100 0 0 {name=p21 lab=vdd}
C {iopin.sym} -600 1140 0 0 {name=p22 lab=vss}
C {sg13g2_pr/rppd.sym} 0 2000 0 0 {name=RLP w=1u l=2.86u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 0 1970 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 2030 0 0 {name=l2 sig_type=std_logic lab=outp}
C {sg13g2_pr/rppd.sym} 240 2000 0 0 {name=RLN w=1u l=2.86u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 240 1970 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 2030 0 0 {name=l4 sig_type=std_logic lab=outn}
C {sg13g2_pr/rppd.sym} 480 2000 0 0 {name=RSP w=0.5u l=4.94u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 480 1970 0 0 {name=l5 sig_type=std_logic lab=outp}
C {lab_pin.sym} 480 2030 0 0 {name=l6 sig_type=std_logic lab=thp}
C {sg13g2_pr/rppd.sym} 720 2000 0 0 {name=RSN w=0.5u l=4.94u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 720 1970 0 0 {name=l7 sig_type=std_logic lab=outn}
C {lab_pin.sym} 720 2030 0 0 {name=l8 sig_type=std_logic lab=thn}
C {sym/nfet.sym} 960 2000 0 0 {name=MI1 w=12u l=0.13u ng=4 m=1 as=3.18p ad=2.28p ps=20.12u pd=13.52u}
C {lab_pin.sym} 980 1970 0 0 {name=l9 sig_type=std_logic lab=outn}
C {lab_pin.sym} 980 2030 0 0 {name=l10 sig_type=std_logic lab=tail0}
C {lab_pin.sym} 940 2000 0 0 {name=l11 sig_type=std_logic lab=inp}
C {lab_pin.sym} 980 2000 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 1200 2000 0 0 {name=MI2 w=12u l=0.13u ng=4 m=1 as=3.18p ad=2.28p ps=20.12u pd=13.52u}
C {lab_pin.sym} 1220 1970 0 0 {name=l13 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1220 2030 0 0 {name=l14 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1180 2000 0 0 {name=l15 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1220 2000 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1440 2000 0 0 {name=RDG w=1u l=1.89u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 1440 1970 0 0 {name=l17 sig_type=std_logic lab=tail0}
C {lab_pin.sym} 1440 2030 0 0 {name=l18 sig_type=std_logic lab=sn}
C {sym/nfet.sym} 1680 2000 0 0 {name=MTP w=16u l=0.5u ng=8 m=2 as=3.64p ad=3.04p ps=23.64u pd=19.04u}
C {lab_pin.sym} 1700 1970 0 0 {name=l19 sig_type=std_logic lab=tail0}
C {lab_pin.sym} 1700 2030 0 0 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 2000 0 0 {name=l21 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1700 2000 0 0 {name=l22 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 1920 2000 0 0 {name=MTN w=16u l=0.5u ng=8 m=2 as=3.64p ad=3.04p ps=23.64u pd=19.04u}
C {lab_pin.sym} 1940 1970 0 0 {name=l23 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1940 2030 0 0 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1900 2000 0 0 {name=l25 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1940 2000 0 0 {name=l26 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 2160 2000 0 0 {name=M1A1 w=4u l=0.13u ng=2 m=1 as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {lab_pin.sym} 2180 1970 0 0 {name=l27 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2180 2030 0 0 {name=l28 sig_type=std_logic lab=t1a}
C {lab_pin.sym} 2140 2000 0 0 {name=l29 sig_type=std_logic lab=t1p}
C {lab_pin.sym} 2180 2000 0 0 {name=l30 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 2400 2000 0 0 {name=M1A2 w=4u l=0.13u ng=2 m=1 as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {lab_pin.sym} 2420 1970 0 0 {name=l31 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2420 2030 0 0 {name=l32 sig_type=std_logic lab=t1a}
C {lab_pin.sym} 2380 2000 0 0 {name=l33 sig_type=std_logic lab=t1n}
C {lab_pin.sym} 2420 2000 0 0 {name=l34 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 0 2200 0 0 {name=M1B1 w=4u l=0.13u ng=2 m=1 as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {lab_pin.sym} 20 2170 0 0 {name=l35 sig_type=std_logic lab=outn}
C {lab_pin.sym} 20 2230 0 0 {name=l36 sig_type=std_logic lab=t1b}
C {lab_pin.sym} -20 2200 0 0 {name=l37 sig_type=std_logic lab=t1p}
C {lab_pin.sym} 20 2200 0 0 {name=l38 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 240 2200 0 0 {name=M1B2 w=4u l=0.13u ng=2 m=1 as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {lab_pin.sym} 260 2170 0 0 {name=l39 sig_type=std_logic lab=outp}
C {lab_pin.sym} 260 2230 0 0 {name=l40 sig_type=std_logic lab=t1b}
C {lab_pin.sym} 220 2200 0 0 {name=l41 sig_type=std_logic lab=t1n}
C {lab_pin.sym} 260 2200 0 0 {name=l42 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 480 2200 0 0 {name=M2A1 w=2u l=0.13u ng=2 m=1 as=0.68p ad=0.38p ps=5.36u pd=2.76u}
C {lab_pin.sym} 500 2170 0 0 {name=l43 sig_type=std_logic lab=outp}
C {lab_pin.sym} 500 2230 0 0 {name=l44 sig_type=std_logic lab=t2a}
C {lab_pin.sym} 460 2200 0 0 {name=l45 sig_type=std_logic lab=t2p}
C {lab_pin.sym} 500 2200 0 0 {name=l46 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 720 2200 0 0 {name=M2A2 w=2u l=0.13u ng=2 m=1 as=0.68p ad=0.38p ps=5.36u pd=2.76u}
C {lab_pin.sym} 740 2170 0 0 {name=l47 sig_type=std_logic lab=outn}
C {lab_pin.sym} 740 2230 0 0 {name=l48 sig_type=std_logic lab=t2a}
C {lab_pin.sym} 700 2200 0 0 {name=l49 sig_type=std_logic lab=t2n}
C {lab_pin.sym} 740 2200 0 0 {name=l50 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 960 2200 0 0 {name=M2B1 w=2u l=0.13u ng=2 m=1 as=0.68p ad=0.38p ps=5.36u pd=2.76u}
C {lab_pin.sym} 980 2170 0 0 {name=l51 sig_type=std_logic lab=outn}
C {lab_pin.sym} 980 2230 0 0 {name=l52 sig_type=std_logic lab=t2b}
C {lab_pin.sym} 940 2200 0 0 {name=l53 sig_type=std_logic lab=t2p}
C {lab_pin.sym} 980 2200 0 0 {name=l54 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 1200 2200 0 0 {name=M2B2 w=2u l=0.13u ng=2 m=1 as=0.68p ad=0.38p ps=5.36u pd=2.76u}
C {lab_pin.sym} 1220 2170 0 0 {name=l55 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1220 2230 0 0 {name=l56 sig_type=std_logic lab=t2b}
C {lab_pin.sym} 1180 2200 0 0 {name=l57 sig_type=std_logic lab=t2n}
C {lab_pin.sym} 1220 2200 0 0 {name=l58 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 1440 2200 0 0 {name=M3A1 w=2u l=0.13u ng=2 m=1 as=0.68p ad=0.38p ps=5.36u pd=2.76u}
C {lab_pin.sym} 1460 2170 0 0 {name=l59 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1460 2230 0 0 {name=l60 sig_type=std_logic lab=t3a}
C {lab_pin.sym} 1420 2200 0 0 {name=l61 sig_type=std_logic lab=t3p}
C {lab_pin.sym} 1460 2200 0 0 {name=l62 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 1680 2200 0 0 {name=M3A2 w=2u l=0.13u ng=2 m=1 as=0.68p ad=0.38p ps=5.36u pd=2.76u}
C {lab_pin.sym} 1700 2170 0 0 {name=l63 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1700 2230 0 0 {name=l64 sig_type=std_logic lab=t3a}
C {lab_pin.sym} 1660 2200 0 0 {name=l65 sig_type=std_logic lab=t3n}
C {lab_pin.sym} 1700 2200 0 0 {name=l66 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 1920 2200 0 0 {name=M3B1 w=2u l=0.13u ng=2 m=1 as=0.68p ad=0.38p ps=5.36u pd=2.76u}
C {lab_pin.sym} 1940 2170 0 0 {name=l67 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1940 2230 0 0 {name=l68 sig_type=std_logic lab=t3b}
C {lab_pin.sym} 1900 2200 0 0 {name=l69 sig_type=std_logic lab=t3p}
C {lab_pin.sym} 1940 2200 0 0 {name=l70 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 2160 2200 0 0 {name=M3B2 w=2u l=0.13u ng=2 m=1 as=0.68p ad=0.38p ps=5.36u pd=2.76u}
C {lab_pin.sym} 2180 2170 0 0 {name=l71 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2180 2230 0 0 {name=l72 sig_type=std_logic lab=t3b}
C {lab_pin.sym} 2140 2200 0 0 {name=l73 sig_type=std_logic lab=t3n}
C {lab_pin.sym} 2180 2200 0 0 {name=l74 sig_type=std_logic lab=vss}
