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
 lowest voltage across RT in the lane is 343 / 292 / 401 mV (benches/clk_tails.sp, tt / slow / fast).
Measured (schematic), tt / slow / fast:
 in the flip-flop chain (benches/clk_ffchain.sp: every output of rx_dfe into one rx_c2c and on into the
  din pin of its rx_demux4 (the retiming rx_dff) with 10 fF of route each side; the figures are of the de
  and do converters on the two FF1 outputs): FF1 zero crossing to out at vdd/2 175-180 / 223-226 / 142-152 ps;
  duty-cycle distortion (mean falling minus mean rising delay, high pulses longer) 5.3 / 1.7 / 9.4 ps;
  out 20-80 rise 50 / 63 / 41 ps; current from vdd 342 / 258 / 458 uA (mean of the five converters).
 input capacitance (benches/clk_mux.sp, .ac at 100 MHz, inp at the CML high): 20.5 / 19.4 / 21.9 fF; that source also
  feeds one rx_mux a input of the bench's load (with its neutralising dummy), so the figure is an upper bound.
 Not rerun: the first cut's figures at 20 mV latch input and with clean 1.2/0.9 V inputs (development
  benches outside the repository) are withdrawn.} -480 -1012 0 0 0.3 0.3 {}
T {M6 = M4 (1:1)} -240 -262 0 0 0.2 0.2 {hcenter=true}
T {M5 = 2 x M3} 240 -262 0 0 0.2 0.2 {hcenter=true}
T {M8 = 2 x M7} -160 75 0 0 0.2 0.2 {hcenter=true}
T {o: M5 up, M8 down} 440 -160 0 0 0.2 0.2 {hcenter=true}
T {self-biased tail} 40 -5 0 0 0.2 0.2 {}
C {ipin.sym} -180 -180 0 0 {name=p1 lab=inp}
C {ipin.sym} 180 -180 0 1 {name=p2 lab=inn}
C {opin.sym} 640 -130 0 0 {name=p3 lab=out}
C {iopin.sym} -480 -420 0 1 {name=p4 lab=vdd}
C {iopin.sym} -480 140 0 1 {name=p5 lab=vss}
C {sym/nfet.sym} 160 -180 0 1 {name=M1 w=4u l=0.13u ng=2 m=1 as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {sym/nfet.sym} -160 -180 0 0 {name=M2 w=4u l=0.13u ng=2 m=1 as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {sg13g2_pr/rppd.sym} 0 -50 0 0 {name=RT w=1e-6 l=7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sym/pfet.sym} 160 -340 0 1 {name=M3 w=4u l=0.13u ng=2 m=1 as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {sym/pfet.sym} -160 -340 0 0 {name=M4 w=4u l=0.13u ng=2 m=1 as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {sym/pfet.sym} 320 -340 0 0 {name=M5 w=8u l=0.13u ng=2 m=1 as=2.72p ad=1.52p ps=17.36u pd=8.76u}
C {sym/pfet.sym} -320 -340 0 1 {name=M6 w=4u l=0.13u ng=2 m=1 as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {sym/nfet.sym} -320 60 0 1 {name=M7 w=2u l=0.13u ng=2 m=1 as=0.68p ad=0.38p ps=5.36u pd=2.76u}
C {sym/nfet.sym} 320 60 0 0 {name=M8 w=4u l=0.13u ng=2 m=1 as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {sym/pfet.sym} 540 -340 0 0 {name=MI2P w=6u l=0.13u ng=1 m=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u}
C {sym/nfet.sym} 540 60 0 0 {name=MI2N w=3u l=0.13u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_wire.sym} 20 -180 0 0 {name=l1 sig_type=std_logic lab=vss}
C {lab_wire.sym} -80 -110 0 0 {name=l2 sig_type=std_logic lab=cs}
N -480 -420 -340 -420 {lab=vdd}
N -340 -420 -140 -420 {lab=vdd}
N -140 -420 140 -420 {lab=vdd}
N 140 -420 340 -420 {lab=vdd}
N 340 -420 560 -420 {lab=vdd}
N -340 -420 -340 -370 {lab=vdd}
N -340 -370 -340 -340 {lab=vdd}
N -140 -420 -140 -370 {lab=vdd}
N -140 -370 -140 -340 {lab=vdd}
N 140 -420 140 -370 {lab=vdd}
N 140 -370 140 -340 {lab=vdd}
N 340 -420 340 -370 {lab=vdd}
N 340 -370 340 -340 {lab=vdd}
N 560 -420 560 -370 {lab=vdd}
N 560 -370 560 -340 {lab=vdd}
N -480 140 -340 140 {lab=vss}
N -340 140 0 140 {lab=vss}
N 0 140 340 140 {lab=vss}
N 340 140 560 140 {lab=vss}
N -340 140 -340 90 {lab=vss}
N -340 90 -340 60 {lab=vss}
N 340 140 340 90 {lab=vss}
N 340 90 340 60 {lab=vss}
N 560 140 560 90 {lab=vss}
N 560 90 560 60 {lab=vss}
N -300 -340 -240 -340 {lab=}
N -240 -340 -180 -340 {lab=}
N -240 -340 -240 -280 {lab=}
N -240 -280 -140 -280 {lab=}
N -140 -310 -140 -280 {lab=}
N -140 -280 -140 -210 {lab=}
N 180 -340 240 -340 {lab=}
N 240 -340 300 -340 {lab=}
N 240 -340 240 -280 {lab=}
N 240 -280 140 -280 {lab=}
N 140 -310 140 -280 {lab=}
N 140 -280 140 -210 {lab=}
N -140 -180 20 -180 {lab=vss}
N 20 -180 140 -180 {lab=vss}
N -140 -150 -140 -110 {lab=cs}
N -140 -110 -80 -110 {lab=cs}
N -80 -110 0 -110 {lab=cs}
N 0 -110 140 -110 {lab=cs}
N 140 -110 140 -150 {lab=cs}
N 0 -110 0 -80 {lab=cs}
N 0 -20 0 140 {lab=vss}
N -340 -310 -340 0 {lab=}
N -340 0 -340 30 {lab=}
N -300 60 -300 0 {lab=}
N -300 0 -340 0 {lab=}
N -300 60 300 60 {lab=}
N 340 -310 340 -130 {lab=}
N 340 -130 340 30 {lab=}
N 340 -130 520 -130 {lab=}
N 520 -340 520 -130 {lab=}
N 520 -130 520 60 {lab=}
N 560 -310 560 -130 {lab=out}
N 560 -130 560 30 {lab=out}
N 560 -130 640 -130 {lab=out}
