v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {rx_sum: CML DFE summer (one per phase): input pair, three tap pairs a/b, offset DAC and threshold taps on one rppd load
Ports: inp inn t1p t1n t2p t2n t3p t3n outp outn thp thn tail0 t1a t1b t2a t2b t3a t3b vbn vdd vss
 inp inn: CTLE output (CM about 0.95 V). tNp tNn: CML tap data (CM 1.05 V, 0.6 Vppd). outp outn: summer output.
 thp thn: outp outn through RSP/RSN, for the error sampler (the threshold DAC sinks current here).
 tail0: input-pair tail (its source MT is inside; the port is for probing). tNa tNb: tap-pair tails, fed by an
 rx_idac (outp -> tNa, outn -> tNb). The offset DAC ties its outp/outn straight onto outp/outn.
Tail arrangement: the input tail and the CM bleeds are in the cell on vbn (added port) since a level holds no devices.
Topology and polarity: inp high pulls outn low (outp follows inp, gain about +1). Pair a of tap N (tNp -> outp,
 tNn -> outn) subtracts the tap's data, pair b (tNp -> outn, tNn -> outp) adds it: DAC sign 0 = subtract.
Sizes and reasons:
 RLP/RLN rppd w=1u l=2.42u = 695 ohm: with gm 1.62 mS gives gain 1.03, and a low R for tap-1 settling.
 MI1/MI2 6u/0.13u ng=2 at 185 uA each: gm/Id 8.8; 4u left the tail at 0.25 V (Vgs 0.70 V), 6u leaves 0.29 V.
 MT 4 units (4u/0.5u ng=2 m=4 on vbn): 370 uA; output limited to +-0.26 V diff (0.99 gain at 0.2 V in, 0.87 at 0.3 V).
 MBP/MBN 1 unit each into outp/outn: CM bleed, since gain 1 fixes the pair's own drop at 1/(gm/Id) = 0.13 V.
 Output CM: 1.00 V with all codes 0, 0.97 V at the tt bench codes (t1 8, t2 7, t3 4, th 10), 0.92 V at tap-1 code 63.
 M1A*/M1B* 4u/0.13u ng=2: steer the tap-1 current (two rx_idac, up to 240 uA) with 0.6 Vppd data;
  M2*/M3* 2u/0.13u ng=2 for up to 60 uA. Small widths keep the output node light.
 RSP/RSN rppd w=0.5u l=2.6u = 1.48 kohm: threshold shift per threshold-DAC current (2.9 mV per 1.9 uA LSB).
Figures at tt (deck build/work/dfe/tb_sum.sp: loads two rx_latch tracking + 20 fF on outp/outn, one rx_latch +
 10 fF on thp/thn): gain 1.028 (0.24 dB), -3 dB at 2.09 GHz (outp/outn) and 1.58 GHz (thp/thn); tap-1 step
 (40 ps CML edge) 90% in 172 ps and 99% in 398 ps after the edge's midpoint. Current 570 uA plus the DAC currents.} -40 -585 0 0 0.3 0.3 {}
C {ipin.sym} -200 300 0 0 {name=p1 lab=inp}
C {ipin.sym} -200 340 0 0 {name=p2 lab=inn}
C {ipin.sym} -200 380 0 0 {name=p3 lab=t1p}
C {ipin.sym} -200 420 0 0 {name=p4 lab=t1n}
C {ipin.sym} -200 460 0 0 {name=p5 lab=t2p}
C {ipin.sym} -200 500 0 0 {name=p6 lab=t2n}
C {ipin.sym} -200 540 0 0 {name=p7 lab=t3p}
C {ipin.sym} -200 580 0 0 {name=p8 lab=t3n}
C {opin.sym} -200 620 0 0 {name=p9 lab=outp}
C {opin.sym} -200 660 0 0 {name=p10 lab=outn}
C {opin.sym} -200 700 0 0 {name=p11 lab=thp}
C {opin.sym} -200 740 0 0 {name=p12 lab=thn}
C {iopin.sym} -200 780 0 0 {name=p13 lab=tail0}
C {iopin.sym} -200 820 0 0 {name=p14 lab=t1a}
C {iopin.sym} -200 860 0 0 {name=p15 lab=t1b}
C {iopin.sym} -200 900 0 0 {name=p16 lab=t2a}
C {iopin.sym} -200 940 0 0 {name=p17 lab=t2b}
C {iopin.sym} -200 980 0 0 {name=p18 lab=t3a}
C {iopin.sym} -200 1020 0 0 {name=p19 lab=t3b}
C {ipin.sym} -200 1060 0 0 {name=p20 lab=vbn}
C {iopin.sym} -200 1100 0 0 {name=p21 lab=vdd}
C {iopin.sym} -200 1140 0 0 {name=p22 lab=vss}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=RLP w=1e-6 l=2.42e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 270 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 330 0 0 {name=l2 sig_type=std_logic lab=outp}
C {sg13g2_pr/rppd.sym} 240 300 0 0 {name=RLN w=1e-6 l=2.42e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 270 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 330 0 0 {name=l4 sig_type=std_logic lab=outn}
C {sg13g2_pr/rppd.sym} 480 300 0 0 {name=RSP w=0.5e-6 l=2.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 270 0 0 {name=l5 sig_type=std_logic lab=outp}
C {lab_pin.sym} 480 330 0 0 {name=l6 sig_type=std_logic lab=thp}
C {sg13g2_pr/rppd.sym} 720 300 0 0 {name=RSN w=0.5e-6 l=2.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 270 0 0 {name=l7 sig_type=std_logic lab=outn}
C {lab_pin.sym} 720 330 0 0 {name=l8 sig_type=std_logic lab=thn}
C {sym/nfet.sym} 960 300 0 0 {name=MI1 w=6u l=0.13u ng=2 m=1 as=2.04p ad=1.14p ps=13.36u pd=6.76u}
C {lab_pin.sym} 980 270 0 0 {name=l9 sig_type=std_logic lab=outn}
C {lab_pin.sym} 980 330 0 0 {name=l10 sig_type=std_logic lab=tail0}
C {lab_pin.sym} 940 300 0 0 {name=l11 sig_type=std_logic lab=inp}
C {lab_pin.sym} 980 300 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 1200 300 0 0 {name=MI2 w=6u l=0.13u ng=2 m=1 as=2.04p ad=1.14p ps=13.36u pd=6.76u}
C {lab_pin.sym} 1220 270 0 0 {name=l13 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1220 330 0 0 {name=l14 sig_type=std_logic lab=tail0}
C {lab_pin.sym} 1180 300 0 0 {name=l15 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1220 300 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 1440 300 0 0 {name=MT w=4u l=0.5u ng=2 m=4 as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {lab_pin.sym} 1460 270 0 0 {name=l17 sig_type=std_logic lab=tail0}
C {lab_pin.sym} 1460 330 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 300 0 0 {name=l19 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1460 300 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 1680 300 0 0 {name=MBP w=4u l=0.5u ng=2 m=1 as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {lab_pin.sym} 1700 270 0 0 {name=l21 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1700 330 0 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 300 0 0 {name=l23 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1700 300 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 0 500 0 0 {name=MBN w=4u l=0.5u ng=2 m=1 as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {lab_pin.sym} 20 470 0 0 {name=l25 sig_type=std_logic lab=outn}
C {lab_pin.sym} 20 530 0 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 500 0 0 {name=l27 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 500 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 240 500 0 0 {name=M1A1 w=4u l=0.13u ng=2 m=1 as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {lab_pin.sym} 260 470 0 0 {name=l29 sig_type=std_logic lab=outp}
C {lab_pin.sym} 260 530 0 0 {name=l30 sig_type=std_logic lab=t1a}
C {lab_pin.sym} 220 500 0 0 {name=l31 sig_type=std_logic lab=t1p}
C {lab_pin.sym} 260 500 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 480 500 0 0 {name=M1A2 w=4u l=0.13u ng=2 m=1 as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {lab_pin.sym} 500 470 0 0 {name=l33 sig_type=std_logic lab=outn}
C {lab_pin.sym} 500 530 0 0 {name=l34 sig_type=std_logic lab=t1a}
C {lab_pin.sym} 460 500 0 0 {name=l35 sig_type=std_logic lab=t1n}
C {lab_pin.sym} 500 500 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 720 500 0 0 {name=M1B1 w=4u l=0.13u ng=2 m=1 as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {lab_pin.sym} 740 470 0 0 {name=l37 sig_type=std_logic lab=outn}
C {lab_pin.sym} 740 530 0 0 {name=l38 sig_type=std_logic lab=t1b}
C {lab_pin.sym} 700 500 0 0 {name=l39 sig_type=std_logic lab=t1p}
C {lab_pin.sym} 740 500 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 960 500 0 0 {name=M1B2 w=4u l=0.13u ng=2 m=1 as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {lab_pin.sym} 980 470 0 0 {name=l41 sig_type=std_logic lab=outp}
C {lab_pin.sym} 980 530 0 0 {name=l42 sig_type=std_logic lab=t1b}
C {lab_pin.sym} 940 500 0 0 {name=l43 sig_type=std_logic lab=t1n}
C {lab_pin.sym} 980 500 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 1200 500 0 0 {name=M2A1 w=2u l=0.13u ng=2 m=1 as=0.68p ad=0.38p ps=5.36u pd=2.76u}
C {lab_pin.sym} 1220 470 0 0 {name=l45 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1220 530 0 0 {name=l46 sig_type=std_logic lab=t2a}
C {lab_pin.sym} 1180 500 0 0 {name=l47 sig_type=std_logic lab=t2p}
C {lab_pin.sym} 1220 500 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 1440 500 0 0 {name=M2A2 w=2u l=0.13u ng=2 m=1 as=0.68p ad=0.38p ps=5.36u pd=2.76u}
C {lab_pin.sym} 1460 470 0 0 {name=l49 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1460 530 0 0 {name=l50 sig_type=std_logic lab=t2a}
C {lab_pin.sym} 1420 500 0 0 {name=l51 sig_type=std_logic lab=t2n}
C {lab_pin.sym} 1460 500 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 1680 500 0 0 {name=M2B1 w=2u l=0.13u ng=2 m=1 as=0.68p ad=0.38p ps=5.36u pd=2.76u}
C {lab_pin.sym} 1700 470 0 0 {name=l53 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1700 530 0 0 {name=l54 sig_type=std_logic lab=t2b}
C {lab_pin.sym} 1660 500 0 0 {name=l55 sig_type=std_logic lab=t2p}
C {lab_pin.sym} 1700 500 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 0 700 0 0 {name=M2B2 w=2u l=0.13u ng=2 m=1 as=0.68p ad=0.38p ps=5.36u pd=2.76u}
C {lab_pin.sym} 20 670 0 0 {name=l57 sig_type=std_logic lab=outp}
C {lab_pin.sym} 20 730 0 0 {name=l58 sig_type=std_logic lab=t2b}
C {lab_pin.sym} -20 700 0 0 {name=l59 sig_type=std_logic lab=t2n}
C {lab_pin.sym} 20 700 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 240 700 0 0 {name=M3A1 w=2u l=0.13u ng=2 m=1 as=0.68p ad=0.38p ps=5.36u pd=2.76u}
C {lab_pin.sym} 260 670 0 0 {name=l61 sig_type=std_logic lab=outp}
C {lab_pin.sym} 260 730 0 0 {name=l62 sig_type=std_logic lab=t3a}
C {lab_pin.sym} 220 700 0 0 {name=l63 sig_type=std_logic lab=t3p}
C {lab_pin.sym} 260 700 0 0 {name=l64 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 480 700 0 0 {name=M3A2 w=2u l=0.13u ng=2 m=1 as=0.68p ad=0.38p ps=5.36u pd=2.76u}
C {lab_pin.sym} 500 670 0 0 {name=l65 sig_type=std_logic lab=outn}
C {lab_pin.sym} 500 730 0 0 {name=l66 sig_type=std_logic lab=t3a}
C {lab_pin.sym} 460 700 0 0 {name=l67 sig_type=std_logic lab=t3n}
C {lab_pin.sym} 500 700 0 0 {name=l68 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 720 700 0 0 {name=M3B1 w=2u l=0.13u ng=2 m=1 as=0.68p ad=0.38p ps=5.36u pd=2.76u}
C {lab_pin.sym} 740 670 0 0 {name=l69 sig_type=std_logic lab=outn}
C {lab_pin.sym} 740 730 0 0 {name=l70 sig_type=std_logic lab=t3b}
C {lab_pin.sym} 700 700 0 0 {name=l71 sig_type=std_logic lab=t3p}
C {lab_pin.sym} 740 700 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 960 700 0 0 {name=M3B2 w=2u l=0.13u ng=2 m=1 as=0.68p ad=0.38p ps=5.36u pd=2.76u}
C {lab_pin.sym} 980 670 0 0 {name=l73 sig_type=std_logic lab=outp}
C {lab_pin.sym} 980 730 0 0 {name=l74 sig_type=std_logic lab=t3b}
C {lab_pin.sym} 940 700 0 0 {name=l75 sig_type=std_logic lab=t3n}
C {lab_pin.sym} 980 700 0 0 {name=l76 sig_type=std_logic lab=vss}
