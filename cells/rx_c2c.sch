v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {rx_c2c: CML-to-CMOS converter for one sampler output
Ports: inp inn out vdd vss (self-biased, no bias port)
Input CML (CM about 1.05 V, 0.5-0.6 Vppd); out is full-swing CMOS (0..vdd), high when inp > inn.
Topology: NMOS input pair M1 (gate inn) / M2 (gate inp), an NMOS pair because a 1.05 V input CM leaves a PMOS
 pair no headroom at 1.2 V; rppd tail RT to vss (self bias: tail current = (input CM - Vgs)/RT). PMOS diode
 loads M3/M4; PMOS mirror M5 (2:1 from M3) pulls node o up; PMOS mirror M6 (1:1 from M4) into NMOS diode M7,
 mirrored 2:1 by M8, pulls o down: o is a push-pull node with equal up and down currents. One inverter
 MI2P/MI2N drives out (the swapped input gates keep the polarity).
Sizes and reasons:
 RT rppd w=1u l=7u (1.9 kohm): the pair's current. M1/M2 4u/0.13u ng=2.
 M3/M4/M6 4u/0.13u ng=2, M5 8u ng=2; M7 2u ng=2, M8 4u ng=2: equal pull-up and pull-down on o.
 MI2P/MI2N 6u/3u: drives one rx_demux4 din pin (one rx_dff d pin) and the lane's 10 fF of route.
 The tail is the resistor RT (self-biased), not a MOS device: there is no tail saturation to keep; the
 lowest voltage across RT in the lane is 348 / 293 / 407 mV (benches/clk_tails.sp, tt / slow / fast).
Measured (schematic), tt / slow / fast:
 in the flip-flop chain (benches/clk_ffchain.sp: every output of rx_dfe into one rx_c2c and on into the
  din pin of its rx_demux4 (the retiming rx_dff) with 10 fF of route each side; the figures are of the de
  and do converters on the two FF1 outputs): FF1 zero crossing to out at vdd/2 175-180 / 223-226 / 142-152 ps;
  duty-cycle distortion (mean falling minus mean rising delay, high pulses longer) 5.3 / 1.7 / 9.4 ps;
  out 20-80 rise 50 / 63 / 41 ps; current from vdd 342 / 258 / 458 uA (mean of the five converters).
 input capacitance (benches/clk_mux.sp, .ac at 100 MHz, inp at the CML high): 20.5 / 19.4 / 21.9 fF; that source also
  feeds one rx_mux a input of the bench's load (with its neutralising dummy), so the figure is an upper bound.
 Not rerun: the first cut's figures at 20 mV latch input and with clean 1.2/0.9 V inputs (development
  benches outside the repository) are withdrawn.} -40 -540 0 0 0.3 0.3 {}
C {ipin.sym} -200 300 0 0 {name=p1 lab=inp}
C {ipin.sym} -200 340 0 0 {name=p2 lab=inn}
C {opin.sym} -200 380 0 0 {name=p3 lab=out}
C {iopin.sym} -200 420 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 460 0 0 {name=p5 lab=vss}
C {sym/nfet.sym} 0 300 0 0 {name=M1 w=4u l=0.13u ng=2 m=1 as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {lab_pin.sym} 20 270 0 0 {name=l1 sig_type=std_logic lab=x}
C {lab_pin.sym} 20 330 0 0 {name=l2 sig_type=std_logic lab=cs}
C {lab_pin.sym} -20 300 0 0 {name=l3 sig_type=std_logic lab=inn}
C {lab_pin.sym} 20 300 0 0 {name=l4 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 240 300 0 0 {name=M2 w=4u l=0.13u ng=2 m=1 as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {lab_pin.sym} 260 270 0 0 {name=l5 sig_type=std_logic lab=y}
C {lab_pin.sym} 260 330 0 0 {name=l6 sig_type=std_logic lab=cs}
C {lab_pin.sym} 220 300 0 0 {name=l7 sig_type=std_logic lab=inp}
C {lab_pin.sym} 260 300 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 480 300 0 0 {name=RT w=1e-6 l=7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 270 0 0 {name=l9 sig_type=std_logic lab=cs}
C {lab_pin.sym} 480 330 0 0 {name=l10 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 720 300 0 0 {name=M3 w=4u l=0.13u ng=2 m=1 as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {lab_pin.sym} 740 330 0 0 {name=l11 sig_type=std_logic lab=x}
C {lab_pin.sym} 740 270 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 300 0 0 {name=l13 sig_type=std_logic lab=x}
C {lab_pin.sym} 740 300 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 960 300 0 0 {name=M4 w=4u l=0.13u ng=2 m=1 as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {lab_pin.sym} 980 330 0 0 {name=l15 sig_type=std_logic lab=y}
C {lab_pin.sym} 980 270 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 300 0 0 {name=l17 sig_type=std_logic lab=y}
C {lab_pin.sym} 980 300 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 1200 300 0 0 {name=M5 w=8u l=0.13u ng=2 m=1 as=2.72p ad=1.52p ps=17.36u pd=8.76u}
C {lab_pin.sym} 1220 330 0 0 {name=l19 sig_type=std_logic lab=o}
C {lab_pin.sym} 1220 270 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 300 0 0 {name=l21 sig_type=std_logic lab=x}
C {lab_pin.sym} 1220 300 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 1440 300 0 0 {name=M6 w=4u l=0.13u ng=2 m=1 as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {lab_pin.sym} 1460 330 0 0 {name=l23 sig_type=std_logic lab=z}
C {lab_pin.sym} 1460 270 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 300 0 0 {name=l25 sig_type=std_logic lab=y}
C {lab_pin.sym} 1460 300 0 0 {name=l26 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 1680 300 0 0 {name=M7 w=2u l=0.13u ng=2 m=1 as=0.68p ad=0.38p ps=5.36u pd=2.76u}
C {lab_pin.sym} 1700 270 0 0 {name=l27 sig_type=std_logic lab=z}
C {lab_pin.sym} 1700 330 0 0 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 300 0 0 {name=l29 sig_type=std_logic lab=z}
C {lab_pin.sym} 1700 300 0 0 {name=l30 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 1920 300 0 0 {name=M8 w=4u l=0.13u ng=2 m=1 as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {lab_pin.sym} 1940 270 0 0 {name=l31 sig_type=std_logic lab=o}
C {lab_pin.sym} 1940 330 0 0 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1900 300 0 0 {name=l33 sig_type=std_logic lab=z}
C {lab_pin.sym} 1940 300 0 0 {name=l34 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 2160 300 0 0 {name=MI2P w=6u l=0.13u ng=1 m=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u}
C {lab_pin.sym} 2180 330 0 0 {name=l35 sig_type=std_logic lab=out}
C {lab_pin.sym} 2180 270 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2140 300 0 0 {name=l37 sig_type=std_logic lab=o}
C {lab_pin.sym} 2180 300 0 0 {name=l38 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 2400 300 0 0 {name=MI2N w=3u l=0.13u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 2420 270 0 0 {name=l39 sig_type=std_logic lab=out}
C {lab_pin.sym} 2420 330 0 0 {name=l40 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2380 300 0 0 {name=l41 sig_type=std_logic lab=o}
C {lab_pin.sym} 2420 300 0 0 {name=l42 sig_type=std_logic lab=vss}
