blk_dac: LSB and full scale of every current DAC at the summer output (rx_sum with its rx_idac cells)
* Supplies: vdd from {vdd}; 100 uA into rx_bias's iref (vbn2 of rx_bias biases every copy).
* Stimulus: the summer inputs from the outputs of an idle rx_term + rx_ctle (line at its 0.90 V
*   common mode through 50 ohm, 200 fF pads; flat CTLE code), shared by all copies (DC: no gate
*   current). Tap data held at the CML levels of a latch output, high vdd and low vdd - 0.31 V, from
*   sources through 530 ohm (the latch's load resistance): every tap sees data 1 (tNp high).
*   Codes as CMOS levels (vdd or ground); the code under test of each copy reaches its DACs with its
*   complements from an rx_codebuf (as each code bus in rx_dfe), the DACs at code 0 take theirs at vdd.
* Device under test: eleven copies of the even summer as in spice/rx_tap1.sp and spice/rx_dfe.sp:
*   rx_sum, two tap-1 rx_idac in parallel, one tap-2 and one tap-3 rx_idac5 (5 bits), three offset rx_idac
*   in parallel on the outputs, two threshold rx_idac into thp/thn (dump to outp) and two compensating
*   ones on the outputs (dump to outn). Copy ref has all codes 0; each other copy sets one code:
*   t1 1, 32 and 63, t2 1 and 31, t3 1 and 31, offset 1 and 63, th 1, 16 and 63 (sign 0).
* Load: on each copy's outputs the data and edge rx_latch (clock low: tracking) and 20 fF of wire;
*   on thp/thn the error rx_latch (tracking) and 10 fF.
* Analysis: one .op.
* Measures (mV, differential, change against copy ref): dac_t1_lsb_mv (code 1), dac_t1_32_mv and dac_t1_fs_mv
*   (codes 32, 63) at the summer output, dac_t2_*, dac_t3_* (codes 1 and 31), dac_off_* (1 and 63),
*   dac_th_lsb_mv, dac_th_16_mv and dac_th_fs_mv at the error latch input (thp - thn), dac_th_sum_mv (the summer's
*   own differential change at th 63), and the summer output common-mode change at full scale of
*   each: cm_t1_mv cm_off_mv cm_th_mv; sum_cm_ref (V).
* Signs: a tap with sign 0 subtracts its data: with data 1 its figure is the drop of (outp - outn),
*   printed positive; the offset DAC (sign 0) and the threshold likewise lower outp - outn (thp - thn).
* supplies
Vsup vdd 0 {vdd}
Iref vdd iref 100u
xbias iref vbn1 vbn2 vbn3 vbn4 vdd 0 rx_bias
* stimulus
Vtp tp 0 0.9
Vtn tn 0 0.9
Rtp tp padp 50
Rtn tn padn 50
Cpp padp 0 200f
Cpn padn 0 200f
xterm padp padn inp inn vdd 0 rx_term
xctle inp inn cp cn 0 0 0 0 0 vbn1 vdd 0 rx_ctle
Vhi dhi 0 {vdd}
Vlo dlo 0 {vdd-0.31}
Vck ck 0 0
Rck ck clk 50
* tap data sources of every copy (data 1)
Rreft1p dhi ref_t1p 530
Rreft1n dlo ref_t1n 530
Rreft2p dhi ref_t2p 530
Rreft2n dlo ref_t2n 530
Rreft3p dhi ref_t3p 530
Rreft3n dlo ref_t3n 530
Rt1at1p dhi t1a_t1p 530
Rt1at1n dlo t1a_t1n 530
Rt1at2p dhi t1a_t2p 530
Rt1at2n dlo t1a_t2n 530
Rt1at3p dhi t1a_t3p 530
Rt1at3n dlo t1a_t3n 530
Rt1mt1p dhi t1m_t1p 530
Rt1mt1n dlo t1m_t1n 530
Rt1mt2p dhi t1m_t2p 530
Rt1mt2n dlo t1m_t2n 530
Rt1mt3p dhi t1m_t3p 530
Rt1mt3n dlo t1m_t3n 530
Rt1bt1p dhi t1b_t1p 530
Rt1bt1n dlo t1b_t1n 530
Rt1bt2p dhi t1b_t2p 530
Rt1bt2n dlo t1b_t2n 530
Rt1bt3p dhi t1b_t3p 530
Rt1bt3n dlo t1b_t3n 530
Rt2at1p dhi t2a_t1p 530
Rt2at1n dlo t2a_t1n 530
Rt2at2p dhi t2a_t2p 530
Rt2at2n dlo t2a_t2n 530
Rt2at3p dhi t2a_t3p 530
Rt2at3n dlo t2a_t3n 530
Rt2bt1p dhi t2b_t1p 530
Rt2bt1n dlo t2b_t1n 530
Rt2bt2p dhi t2b_t2p 530
Rt2bt2n dlo t2b_t2n 530
Rt2bt3p dhi t2b_t3p 530
Rt2bt3n dlo t2b_t3n 530
Rt3at1p dhi t3a_t1p 530
Rt3at1n dlo t3a_t1n 530
Rt3at2p dhi t3a_t2p 530
Rt3at2n dlo t3a_t2n 530
Rt3at3p dhi t3a_t3p 530
Rt3at3n dlo t3a_t3n 530
Rt3bt1p dhi t3b_t1p 530
Rt3bt1n dlo t3b_t1n 530
Rt3bt2p dhi t3b_t2p 530
Rt3bt2n dlo t3b_t2n 530
Rt3bt3p dhi t3b_t3p 530
Rt3bt3n dlo t3b_t3n 530
Rofat1p dhi ofa_t1p 530
Rofat1n dlo ofa_t1n 530
Rofat2p dhi ofa_t2p 530
Rofat2n dlo ofa_t2n 530
Rofat3p dhi ofa_t3p 530
Rofat3n dlo ofa_t3n 530
Rofbt1p dhi ofb_t1p 530
Rofbt1n dlo ofb_t1n 530
Rofbt2p dhi ofb_t2p 530
Rofbt2n dlo ofb_t2n 530
Rofbt3p dhi ofb_t3p 530
Rofbt3n dlo ofb_t3n 530
Rthat1p dhi tha_t1p 530
Rthat1n dlo tha_t1n 530
Rthat2p dhi tha_t2p 530
Rthat2n dlo tha_t2n 530
Rthat3p dhi tha_t3p 530
Rthat3n dlo tha_t3n 530
Rthmt1p dhi thm_t1p 530
Rthmt1n dlo thm_t1n 530
Rthmt2p dhi thm_t2p 530
Rthmt2n dlo thm_t2n 530
Rthmt3p dhi thm_t3p 530
Rthmt3n dlo thm_t3n 530
Rthbt1p dhi thb_t1p 530
Rthbt1n dlo thb_t1n 530
Rthbt2p dhi thb_t2p 530
Rthbt2n dlo thb_t2n 530
Rthbt3p dhi thb_t3p 530
Rthbt3n dlo thb_t3n 530
* device under test
* copy ref: all codes 0
xrefs cp cn ref_t1p ref_t1n ref_t2p ref_t2n ref_t3p ref_t3n ref_op ref_on ref_hp ref_hn ref_tl ref_1a ref_1b ref_2a ref_2b ref_3a ref_3b vbn2 vdd 0 rx_sum
xrefd10 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd ref_1a ref_1b vdd vbn2 0 rx_idac
xrefd11 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd ref_1a ref_1b vdd vbn2 0 rx_idac
xrefd2 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd ref_2a ref_2b vdd vbn2 0 rx_idac5
xrefd3 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd ref_3a ref_3b vdd vbn2 0 rx_idac5
xrefdo0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd ref_op ref_on vdd vbn2 0 rx_idac
xrefdo1 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd ref_op ref_on vdd vbn2 0 rx_idac
xrefdo2 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd ref_op ref_on vdd vbn2 0 rx_idac
xrefdt0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd ref_hp ref_hn ref_op vbn2 0 rx_idac
xrefdc0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd ref_on ref_op ref_on vbn2 0 rx_idac
xrefdt1 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd ref_hp ref_hn ref_op vbn2 0 rx_idac
xrefdc1 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd ref_on ref_op ref_on vbn2 0 rx_idac
* copy t1a: {'t1': 1}
xt1as cp cn t1a_t1p t1a_t1n t1a_t2p t1a_t2n t1a_t3p t1a_t3n t1a_op t1a_on t1a_hp t1a_hn t1a_tl t1a_1a t1a_1b t1a_2a t1a_2b t1a_3a t1a_3b vbn2 vdd 0 rx_sum
xt1acb vdd 0 0 0 0 0 0 t1a_c0b t1a_c1b t1a_c2b t1a_c3b t1a_c4b t1a_c5b t1a_c6b vdd 0 rx_codebuf
xt1ad10 vdd 0 0 0 0 0 0 t1a_c0b t1a_c1b t1a_c2b t1a_c3b t1a_c4b t1a_c5b t1a_c6b t1a_1a t1a_1b vdd vbn2 0 rx_idac
xt1ad11 vdd 0 0 0 0 0 0 t1a_c0b t1a_c1b t1a_c2b t1a_c3b t1a_c4b t1a_c5b t1a_c6b t1a_1a t1a_1b vdd vbn2 0 rx_idac
xt1ad2 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd t1a_2a t1a_2b vdd vbn2 0 rx_idac5
xt1ad3 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd t1a_3a t1a_3b vdd vbn2 0 rx_idac5
xt1ado0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd t1a_op t1a_on vdd vbn2 0 rx_idac
xt1ado1 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd t1a_op t1a_on vdd vbn2 0 rx_idac
xt1ado2 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd t1a_op t1a_on vdd vbn2 0 rx_idac
xt1adt0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd t1a_hp t1a_hn t1a_op vbn2 0 rx_idac
xt1adc0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd t1a_on t1a_op t1a_on vbn2 0 rx_idac
xt1adt1 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd t1a_hp t1a_hn t1a_op vbn2 0 rx_idac
xt1adc1 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd t1a_on t1a_op t1a_on vbn2 0 rx_idac
* copy t1m: {'t1': 32}
xt1ms cp cn t1m_t1p t1m_t1n t1m_t2p t1m_t2n t1m_t3p t1m_t3n t1m_op t1m_on t1m_hp t1m_hn t1m_tl t1m_1a t1m_1b t1m_2a t1m_2b t1m_3a t1m_3b vbn2 vdd 0 rx_sum
xt1mcb 0 0 0 0 0 vdd 0 t1m_c0b t1m_c1b t1m_c2b t1m_c3b t1m_c4b t1m_c5b t1m_c6b vdd 0 rx_codebuf
xt1md10 0 0 0 0 0 vdd 0 t1m_c0b t1m_c1b t1m_c2b t1m_c3b t1m_c4b t1m_c5b t1m_c6b t1m_1a t1m_1b vdd vbn2 0 rx_idac
xt1md11 0 0 0 0 0 vdd 0 t1m_c0b t1m_c1b t1m_c2b t1m_c3b t1m_c4b t1m_c5b t1m_c6b t1m_1a t1m_1b vdd vbn2 0 rx_idac
xt1md2 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd t1m_2a t1m_2b vdd vbn2 0 rx_idac5
xt1md3 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd t1m_3a t1m_3b vdd vbn2 0 rx_idac5
xt1mdo0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd t1m_op t1m_on vdd vbn2 0 rx_idac
xt1mdo1 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd t1m_op t1m_on vdd vbn2 0 rx_idac
xt1mdo2 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd t1m_op t1m_on vdd vbn2 0 rx_idac
xt1mdt0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd t1m_hp t1m_hn t1m_op vbn2 0 rx_idac
xt1mdc0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd t1m_on t1m_op t1m_on vbn2 0 rx_idac
xt1mdt1 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd t1m_hp t1m_hn t1m_op vbn2 0 rx_idac
xt1mdc1 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd t1m_on t1m_op t1m_on vbn2 0 rx_idac
* copy t1b: {'t1': 63}
xt1bs cp cn t1b_t1p t1b_t1n t1b_t2p t1b_t2n t1b_t3p t1b_t3n t1b_op t1b_on t1b_hp t1b_hn t1b_tl t1b_1a t1b_1b t1b_2a t1b_2b t1b_3a t1b_3b vbn2 vdd 0 rx_sum
xt1bcb vdd vdd vdd vdd vdd vdd 0 t1b_c0b t1b_c1b t1b_c2b t1b_c3b t1b_c4b t1b_c5b t1b_c6b vdd 0 rx_codebuf
xt1bd10 vdd vdd vdd vdd vdd vdd 0 t1b_c0b t1b_c1b t1b_c2b t1b_c3b t1b_c4b t1b_c5b t1b_c6b t1b_1a t1b_1b vdd vbn2 0 rx_idac
xt1bd11 vdd vdd vdd vdd vdd vdd 0 t1b_c0b t1b_c1b t1b_c2b t1b_c3b t1b_c4b t1b_c5b t1b_c6b t1b_1a t1b_1b vdd vbn2 0 rx_idac
xt1bd2 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd t1b_2a t1b_2b vdd vbn2 0 rx_idac5
xt1bd3 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd t1b_3a t1b_3b vdd vbn2 0 rx_idac5
xt1bdo0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd t1b_op t1b_on vdd vbn2 0 rx_idac
xt1bdo1 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd t1b_op t1b_on vdd vbn2 0 rx_idac
xt1bdo2 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd t1b_op t1b_on vdd vbn2 0 rx_idac
xt1bdt0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd t1b_hp t1b_hn t1b_op vbn2 0 rx_idac
xt1bdc0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd t1b_on t1b_op t1b_on vbn2 0 rx_idac
xt1bdt1 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd t1b_hp t1b_hn t1b_op vbn2 0 rx_idac
xt1bdc1 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd t1b_on t1b_op t1b_on vbn2 0 rx_idac
* copy t2a: {'t2': 1}
xt2as cp cn t2a_t1p t2a_t1n t2a_t2p t2a_t2n t2a_t3p t2a_t3n t2a_op t2a_on t2a_hp t2a_hn t2a_tl t2a_1a t2a_1b t2a_2a t2a_2b t2a_3a t2a_3b vbn2 vdd 0 rx_sum
xt2ad10 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd t2a_1a t2a_1b vdd vbn2 0 rx_idac
xt2ad11 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd t2a_1a t2a_1b vdd vbn2 0 rx_idac
xt2acb vdd 0 0 0 0 0 0 t2a_c0b t2a_c1b t2a_c2b t2a_c3b t2a_c4b t2a_c5b t2a_c6b vdd 0 rx_codebuf
xt2ad2 vdd 0 0 0 0 0 t2a_c0b t2a_c1b t2a_c2b t2a_c3b t2a_c4b t2a_c6b t2a_2a t2a_2b vdd vbn2 0 rx_idac5
xt2ad3 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd t2a_3a t2a_3b vdd vbn2 0 rx_idac5
xt2ado0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd t2a_op t2a_on vdd vbn2 0 rx_idac
xt2ado1 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd t2a_op t2a_on vdd vbn2 0 rx_idac
xt2ado2 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd t2a_op t2a_on vdd vbn2 0 rx_idac
xt2adt0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd t2a_hp t2a_hn t2a_op vbn2 0 rx_idac
xt2adc0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd t2a_on t2a_op t2a_on vbn2 0 rx_idac
xt2adt1 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd t2a_hp t2a_hn t2a_op vbn2 0 rx_idac
xt2adc1 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd t2a_on t2a_op t2a_on vbn2 0 rx_idac
* copy t2b: {'t2': 31}
xt2bs cp cn t2b_t1p t2b_t1n t2b_t2p t2b_t2n t2b_t3p t2b_t3n t2b_op t2b_on t2b_hp t2b_hn t2b_tl t2b_1a t2b_1b t2b_2a t2b_2b t2b_3a t2b_3b vbn2 vdd 0 rx_sum
xt2bd10 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd t2b_1a t2b_1b vdd vbn2 0 rx_idac
xt2bd11 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd t2b_1a t2b_1b vdd vbn2 0 rx_idac
xt2bcb vdd vdd vdd vdd vdd 0 0 t2b_c0b t2b_c1b t2b_c2b t2b_c3b t2b_c4b t2b_c5b t2b_c6b vdd 0 rx_codebuf
xt2bd2 vdd vdd vdd vdd vdd 0 t2b_c0b t2b_c1b t2b_c2b t2b_c3b t2b_c4b t2b_c6b t2b_2a t2b_2b vdd vbn2 0 rx_idac5
xt2bd3 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd t2b_3a t2b_3b vdd vbn2 0 rx_idac5
xt2bdo0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd t2b_op t2b_on vdd vbn2 0 rx_idac
xt2bdo1 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd t2b_op t2b_on vdd vbn2 0 rx_idac
xt2bdo2 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd t2b_op t2b_on vdd vbn2 0 rx_idac
xt2bdt0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd t2b_hp t2b_hn t2b_op vbn2 0 rx_idac
xt2bdc0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd t2b_on t2b_op t2b_on vbn2 0 rx_idac
xt2bdt1 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd t2b_hp t2b_hn t2b_op vbn2 0 rx_idac
xt2bdc1 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd t2b_on t2b_op t2b_on vbn2 0 rx_idac
* copy t3a: {'t3': 1}
xt3as cp cn t3a_t1p t3a_t1n t3a_t2p t3a_t2n t3a_t3p t3a_t3n t3a_op t3a_on t3a_hp t3a_hn t3a_tl t3a_1a t3a_1b t3a_2a t3a_2b t3a_3a t3a_3b vbn2 vdd 0 rx_sum
xt3ad10 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd t3a_1a t3a_1b vdd vbn2 0 rx_idac
xt3ad11 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd t3a_1a t3a_1b vdd vbn2 0 rx_idac
xt3ad2 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd t3a_2a t3a_2b vdd vbn2 0 rx_idac5
xt3acb vdd 0 0 0 0 0 0 t3a_c0b t3a_c1b t3a_c2b t3a_c3b t3a_c4b t3a_c5b t3a_c6b vdd 0 rx_codebuf
xt3ad3 vdd 0 0 0 0 0 t3a_c0b t3a_c1b t3a_c2b t3a_c3b t3a_c4b t3a_c6b t3a_3a t3a_3b vdd vbn2 0 rx_idac5
xt3ado0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd t3a_op t3a_on vdd vbn2 0 rx_idac
xt3ado1 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd t3a_op t3a_on vdd vbn2 0 rx_idac
xt3ado2 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd t3a_op t3a_on vdd vbn2 0 rx_idac
xt3adt0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd t3a_hp t3a_hn t3a_op vbn2 0 rx_idac
xt3adc0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd t3a_on t3a_op t3a_on vbn2 0 rx_idac
xt3adt1 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd t3a_hp t3a_hn t3a_op vbn2 0 rx_idac
xt3adc1 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd t3a_on t3a_op t3a_on vbn2 0 rx_idac
* copy t3b: {'t3': 31}
xt3bs cp cn t3b_t1p t3b_t1n t3b_t2p t3b_t2n t3b_t3p t3b_t3n t3b_op t3b_on t3b_hp t3b_hn t3b_tl t3b_1a t3b_1b t3b_2a t3b_2b t3b_3a t3b_3b vbn2 vdd 0 rx_sum
xt3bd10 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd t3b_1a t3b_1b vdd vbn2 0 rx_idac
xt3bd11 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd t3b_1a t3b_1b vdd vbn2 0 rx_idac
xt3bd2 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd t3b_2a t3b_2b vdd vbn2 0 rx_idac5
xt3bcb vdd vdd vdd vdd vdd 0 0 t3b_c0b t3b_c1b t3b_c2b t3b_c3b t3b_c4b t3b_c5b t3b_c6b vdd 0 rx_codebuf
xt3bd3 vdd vdd vdd vdd vdd 0 t3b_c0b t3b_c1b t3b_c2b t3b_c3b t3b_c4b t3b_c6b t3b_3a t3b_3b vdd vbn2 0 rx_idac5
xt3bdo0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd t3b_op t3b_on vdd vbn2 0 rx_idac
xt3bdo1 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd t3b_op t3b_on vdd vbn2 0 rx_idac
xt3bdo2 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd t3b_op t3b_on vdd vbn2 0 rx_idac
xt3bdt0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd t3b_hp t3b_hn t3b_op vbn2 0 rx_idac
xt3bdc0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd t3b_on t3b_op t3b_on vbn2 0 rx_idac
xt3bdt1 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd t3b_hp t3b_hn t3b_op vbn2 0 rx_idac
xt3bdc1 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd t3b_on t3b_op t3b_on vbn2 0 rx_idac
* copy ofa: {'off': 1}
xofas cp cn ofa_t1p ofa_t1n ofa_t2p ofa_t2n ofa_t3p ofa_t3n ofa_op ofa_on ofa_hp ofa_hn ofa_tl ofa_1a ofa_1b ofa_2a ofa_2b ofa_3a ofa_3b vbn2 vdd 0 rx_sum
xofad10 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd ofa_1a ofa_1b vdd vbn2 0 rx_idac
xofad11 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd ofa_1a ofa_1b vdd vbn2 0 rx_idac
xofad2 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd ofa_2a ofa_2b vdd vbn2 0 rx_idac5
xofad3 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd ofa_3a ofa_3b vdd vbn2 0 rx_idac5
xofacb vdd 0 0 0 0 0 0 ofa_c0b ofa_c1b ofa_c2b ofa_c3b ofa_c4b ofa_c5b ofa_c6b vdd 0 rx_codebuf
xofado0 vdd 0 0 0 0 0 0 ofa_c0b ofa_c1b ofa_c2b ofa_c3b ofa_c4b ofa_c5b ofa_c6b ofa_op ofa_on vdd vbn2 0 rx_idac
xofado1 vdd 0 0 0 0 0 0 ofa_c0b ofa_c1b ofa_c2b ofa_c3b ofa_c4b ofa_c5b ofa_c6b ofa_op ofa_on vdd vbn2 0 rx_idac
xofado2 vdd 0 0 0 0 0 0 ofa_c0b ofa_c1b ofa_c2b ofa_c3b ofa_c4b ofa_c5b ofa_c6b ofa_op ofa_on vdd vbn2 0 rx_idac
xofadt0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd ofa_hp ofa_hn ofa_op vbn2 0 rx_idac
xofadc0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd ofa_on ofa_op ofa_on vbn2 0 rx_idac
xofadt1 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd ofa_hp ofa_hn ofa_op vbn2 0 rx_idac
xofadc1 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd ofa_on ofa_op ofa_on vbn2 0 rx_idac
* copy ofb: {'off': 63}
xofbs cp cn ofb_t1p ofb_t1n ofb_t2p ofb_t2n ofb_t3p ofb_t3n ofb_op ofb_on ofb_hp ofb_hn ofb_tl ofb_1a ofb_1b ofb_2a ofb_2b ofb_3a ofb_3b vbn2 vdd 0 rx_sum
xofbd10 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd ofb_1a ofb_1b vdd vbn2 0 rx_idac
xofbd11 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd ofb_1a ofb_1b vdd vbn2 0 rx_idac
xofbd2 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd ofb_2a ofb_2b vdd vbn2 0 rx_idac5
xofbd3 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd ofb_3a ofb_3b vdd vbn2 0 rx_idac5
xofbcb vdd vdd vdd vdd vdd vdd 0 ofb_c0b ofb_c1b ofb_c2b ofb_c3b ofb_c4b ofb_c5b ofb_c6b vdd 0 rx_codebuf
xofbdo0 vdd vdd vdd vdd vdd vdd 0 ofb_c0b ofb_c1b ofb_c2b ofb_c3b ofb_c4b ofb_c5b ofb_c6b ofb_op ofb_on vdd vbn2 0 rx_idac
xofbdo1 vdd vdd vdd vdd vdd vdd 0 ofb_c0b ofb_c1b ofb_c2b ofb_c3b ofb_c4b ofb_c5b ofb_c6b ofb_op ofb_on vdd vbn2 0 rx_idac
xofbdo2 vdd vdd vdd vdd vdd vdd 0 ofb_c0b ofb_c1b ofb_c2b ofb_c3b ofb_c4b ofb_c5b ofb_c6b ofb_op ofb_on vdd vbn2 0 rx_idac
xofbdt0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd ofb_hp ofb_hn ofb_op vbn2 0 rx_idac
xofbdc0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd ofb_on ofb_op ofb_on vbn2 0 rx_idac
xofbdt1 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd ofb_hp ofb_hn ofb_op vbn2 0 rx_idac
xofbdc1 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd ofb_on ofb_op ofb_on vbn2 0 rx_idac
* copy tha: {'th': 1}
xthas cp cn tha_t1p tha_t1n tha_t2p tha_t2n tha_t3p tha_t3n tha_op tha_on tha_hp tha_hn tha_tl tha_1a tha_1b tha_2a tha_2b tha_3a tha_3b vbn2 vdd 0 rx_sum
xthad10 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd tha_1a tha_1b vdd vbn2 0 rx_idac
xthad11 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd tha_1a tha_1b vdd vbn2 0 rx_idac
xthad2 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd tha_2a tha_2b vdd vbn2 0 rx_idac5
xthad3 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd tha_3a tha_3b vdd vbn2 0 rx_idac5
xthado0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd tha_op tha_on vdd vbn2 0 rx_idac
xthado1 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd tha_op tha_on vdd vbn2 0 rx_idac
xthado2 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd tha_op tha_on vdd vbn2 0 rx_idac
xthacb vdd 0 0 0 0 0 0 tha_c0b tha_c1b tha_c2b tha_c3b tha_c4b tha_c5b tha_c6b vdd 0 rx_codebuf
xthadt0 vdd 0 0 0 0 0 0 tha_c0b tha_c1b tha_c2b tha_c3b tha_c4b tha_c5b tha_c6b tha_hp tha_hn tha_op vbn2 0 rx_idac
xthadc0 vdd 0 0 0 0 0 0 tha_c0b tha_c1b tha_c2b tha_c3b tha_c4b tha_c5b tha_c6b tha_on tha_op tha_on vbn2 0 rx_idac
xthadt1 vdd 0 0 0 0 0 0 tha_c0b tha_c1b tha_c2b tha_c3b tha_c4b tha_c5b tha_c6b tha_hp tha_hn tha_op vbn2 0 rx_idac
xthadc1 vdd 0 0 0 0 0 0 tha_c0b tha_c1b tha_c2b tha_c3b tha_c4b tha_c5b tha_c6b tha_on tha_op tha_on vbn2 0 rx_idac
* copy thm: {'th': 16}
xthms cp cn thm_t1p thm_t1n thm_t2p thm_t2n thm_t3p thm_t3n thm_op thm_on thm_hp thm_hn thm_tl thm_1a thm_1b thm_2a thm_2b thm_3a thm_3b vbn2 vdd 0 rx_sum
xthmd10 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd thm_1a thm_1b vdd vbn2 0 rx_idac
xthmd11 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd thm_1a thm_1b vdd vbn2 0 rx_idac
xthmd2 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd thm_2a thm_2b vdd vbn2 0 rx_idac5
xthmd3 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd thm_3a thm_3b vdd vbn2 0 rx_idac5
xthmdo0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd thm_op thm_on vdd vbn2 0 rx_idac
xthmdo1 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd thm_op thm_on vdd vbn2 0 rx_idac
xthmdo2 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd thm_op thm_on vdd vbn2 0 rx_idac
xthmcb 0 0 0 0 vdd 0 0 thm_c0b thm_c1b thm_c2b thm_c3b thm_c4b thm_c5b thm_c6b vdd 0 rx_codebuf
xthmdt0 0 0 0 0 vdd 0 0 thm_c0b thm_c1b thm_c2b thm_c3b thm_c4b thm_c5b thm_c6b thm_hp thm_hn thm_op vbn2 0 rx_idac
xthmdc0 0 0 0 0 vdd 0 0 thm_c0b thm_c1b thm_c2b thm_c3b thm_c4b thm_c5b thm_c6b thm_on thm_op thm_on vbn2 0 rx_idac
xthmdt1 0 0 0 0 vdd 0 0 thm_c0b thm_c1b thm_c2b thm_c3b thm_c4b thm_c5b thm_c6b thm_hp thm_hn thm_op vbn2 0 rx_idac
xthmdc1 0 0 0 0 vdd 0 0 thm_c0b thm_c1b thm_c2b thm_c3b thm_c4b thm_c5b thm_c6b thm_on thm_op thm_on vbn2 0 rx_idac
* copy thb: {'th': 63}
xthbs cp cn thb_t1p thb_t1n thb_t2p thb_t2n thb_t3p thb_t3n thb_op thb_on thb_hp thb_hn thb_tl thb_1a thb_1b thb_2a thb_2b thb_3a thb_3b vbn2 vdd 0 rx_sum
xthbd10 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd thb_1a thb_1b vdd vbn2 0 rx_idac
xthbd11 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd thb_1a thb_1b vdd vbn2 0 rx_idac
xthbd2 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd thb_2a thb_2b vdd vbn2 0 rx_idac5
xthbd3 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd thb_3a thb_3b vdd vbn2 0 rx_idac5
xthbdo0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd thb_op thb_on vdd vbn2 0 rx_idac
xthbdo1 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd thb_op thb_on vdd vbn2 0 rx_idac
xthbdo2 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd thb_op thb_on vdd vbn2 0 rx_idac
xthbcb vdd vdd vdd vdd vdd vdd 0 thb_c0b thb_c1b thb_c2b thb_c3b thb_c4b thb_c5b thb_c6b vdd 0 rx_codebuf
xthbdt0 vdd vdd vdd vdd vdd vdd 0 thb_c0b thb_c1b thb_c2b thb_c3b thb_c4b thb_c5b thb_c6b thb_hp thb_hn thb_op vbn2 0 rx_idac
xthbdc0 vdd vdd vdd vdd vdd vdd 0 thb_c0b thb_c1b thb_c2b thb_c3b thb_c4b thb_c5b thb_c6b thb_on thb_op thb_on vbn2 0 rx_idac
xthbdt1 vdd vdd vdd vdd vdd vdd 0 thb_c0b thb_c1b thb_c2b thb_c3b thb_c4b thb_c5b thb_c6b thb_hp thb_hn thb_op vbn2 0 rx_idac
xthbdc1 vdd vdd vdd vdd vdd vdd 0 thb_c0b thb_c1b thb_c2b thb_c3b thb_c4b thb_c5b thb_c6b thb_on thb_op thb_on vbn2 0 rx_idac
* load (per copy: data, edge and error rx_latch, their rx_mux, wire)
xrefld ref_op ref_on clk ref_a1 ref_a2 vdd 0 rx_latch
xrefle ref_op ref_on clk ref_b1 ref_b2 vdd 0 rx_latch
xreflr ref_hp ref_hn clk ref_c1 ref_c2 vdd 0 rx_latch
Cref1 ref_op 0 20f
Cref2 ref_on 0 20f
Cref3 ref_hp 0 10f
Cref4 ref_hn 0 10f
Crefl1 ref_a1 0 20f
Crefl2 ref_a2 0 20f
Crefl3 ref_b1 0 20f
Crefl4 ref_b2 0 20f
Crefl5 ref_c1 0 20f
Crefl6 ref_c2 0 20f
xrefm1 ref_a1 ref_a2 ref_a3 ref_a4 clk clk ref_a3 ref_a4 vbn3 vdd 0 rx_mux
xrefm2 ref_b1 ref_b2 ref_b3 ref_b4 clk clk ref_b3 ref_b4 vbn3 vdd 0 rx_mux
xrefm3 ref_c1 ref_c2 ref_c3 ref_c4 clk clk ref_c3 ref_c4 vbn3 vdd 0 rx_mux
xt1ald t1a_op t1a_on clk t1a_a1 t1a_a2 vdd 0 rx_latch
xt1ale t1a_op t1a_on clk t1a_b1 t1a_b2 vdd 0 rx_latch
xt1alr t1a_hp t1a_hn clk t1a_c1 t1a_c2 vdd 0 rx_latch
Ct1a1 t1a_op 0 20f
Ct1a2 t1a_on 0 20f
Ct1a3 t1a_hp 0 10f
Ct1a4 t1a_hn 0 10f
Ct1al1 t1a_a1 0 20f
Ct1al2 t1a_a2 0 20f
Ct1al3 t1a_b1 0 20f
Ct1al4 t1a_b2 0 20f
Ct1al5 t1a_c1 0 20f
Ct1al6 t1a_c2 0 20f
xt1am1 t1a_a1 t1a_a2 t1a_a3 t1a_a4 clk clk t1a_a3 t1a_a4 vbn3 vdd 0 rx_mux
xt1am2 t1a_b1 t1a_b2 t1a_b3 t1a_b4 clk clk t1a_b3 t1a_b4 vbn3 vdd 0 rx_mux
xt1am3 t1a_c1 t1a_c2 t1a_c3 t1a_c4 clk clk t1a_c3 t1a_c4 vbn3 vdd 0 rx_mux
xt1mld t1m_op t1m_on clk t1m_a1 t1m_a2 vdd 0 rx_latch
xt1mle t1m_op t1m_on clk t1m_b1 t1m_b2 vdd 0 rx_latch
xt1mlr t1m_hp t1m_hn clk t1m_c1 t1m_c2 vdd 0 rx_latch
Ct1m1 t1m_op 0 20f
Ct1m2 t1m_on 0 20f
Ct1m3 t1m_hp 0 10f
Ct1m4 t1m_hn 0 10f
Ct1ml1 t1m_a1 0 20f
Ct1ml2 t1m_a2 0 20f
Ct1ml3 t1m_b1 0 20f
Ct1ml4 t1m_b2 0 20f
Ct1ml5 t1m_c1 0 20f
Ct1ml6 t1m_c2 0 20f
xt1mm1 t1m_a1 t1m_a2 t1m_a3 t1m_a4 clk clk t1m_a3 t1m_a4 vbn3 vdd 0 rx_mux
xt1mm2 t1m_b1 t1m_b2 t1m_b3 t1m_b4 clk clk t1m_b3 t1m_b4 vbn3 vdd 0 rx_mux
xt1mm3 t1m_c1 t1m_c2 t1m_c3 t1m_c4 clk clk t1m_c3 t1m_c4 vbn3 vdd 0 rx_mux
xt1bld t1b_op t1b_on clk t1b_a1 t1b_a2 vdd 0 rx_latch
xt1ble t1b_op t1b_on clk t1b_b1 t1b_b2 vdd 0 rx_latch
xt1blr t1b_hp t1b_hn clk t1b_c1 t1b_c2 vdd 0 rx_latch
Ct1b1 t1b_op 0 20f
Ct1b2 t1b_on 0 20f
Ct1b3 t1b_hp 0 10f
Ct1b4 t1b_hn 0 10f
Ct1bl1 t1b_a1 0 20f
Ct1bl2 t1b_a2 0 20f
Ct1bl3 t1b_b1 0 20f
Ct1bl4 t1b_b2 0 20f
Ct1bl5 t1b_c1 0 20f
Ct1bl6 t1b_c2 0 20f
xt1bm1 t1b_a1 t1b_a2 t1b_a3 t1b_a4 clk clk t1b_a3 t1b_a4 vbn3 vdd 0 rx_mux
xt1bm2 t1b_b1 t1b_b2 t1b_b3 t1b_b4 clk clk t1b_b3 t1b_b4 vbn3 vdd 0 rx_mux
xt1bm3 t1b_c1 t1b_c2 t1b_c3 t1b_c4 clk clk t1b_c3 t1b_c4 vbn3 vdd 0 rx_mux
xt2ald t2a_op t2a_on clk t2a_a1 t2a_a2 vdd 0 rx_latch
xt2ale t2a_op t2a_on clk t2a_b1 t2a_b2 vdd 0 rx_latch
xt2alr t2a_hp t2a_hn clk t2a_c1 t2a_c2 vdd 0 rx_latch
Ct2a1 t2a_op 0 20f
Ct2a2 t2a_on 0 20f
Ct2a3 t2a_hp 0 10f
Ct2a4 t2a_hn 0 10f
Ct2al1 t2a_a1 0 20f
Ct2al2 t2a_a2 0 20f
Ct2al3 t2a_b1 0 20f
Ct2al4 t2a_b2 0 20f
Ct2al5 t2a_c1 0 20f
Ct2al6 t2a_c2 0 20f
xt2am1 t2a_a1 t2a_a2 t2a_a3 t2a_a4 clk clk t2a_a3 t2a_a4 vbn3 vdd 0 rx_mux
xt2am2 t2a_b1 t2a_b2 t2a_b3 t2a_b4 clk clk t2a_b3 t2a_b4 vbn3 vdd 0 rx_mux
xt2am3 t2a_c1 t2a_c2 t2a_c3 t2a_c4 clk clk t2a_c3 t2a_c4 vbn3 vdd 0 rx_mux
xt2bld t2b_op t2b_on clk t2b_a1 t2b_a2 vdd 0 rx_latch
xt2ble t2b_op t2b_on clk t2b_b1 t2b_b2 vdd 0 rx_latch
xt2blr t2b_hp t2b_hn clk t2b_c1 t2b_c2 vdd 0 rx_latch
Ct2b1 t2b_op 0 20f
Ct2b2 t2b_on 0 20f
Ct2b3 t2b_hp 0 10f
Ct2b4 t2b_hn 0 10f
Ct2bl1 t2b_a1 0 20f
Ct2bl2 t2b_a2 0 20f
Ct2bl3 t2b_b1 0 20f
Ct2bl4 t2b_b2 0 20f
Ct2bl5 t2b_c1 0 20f
Ct2bl6 t2b_c2 0 20f
xt2bm1 t2b_a1 t2b_a2 t2b_a3 t2b_a4 clk clk t2b_a3 t2b_a4 vbn3 vdd 0 rx_mux
xt2bm2 t2b_b1 t2b_b2 t2b_b3 t2b_b4 clk clk t2b_b3 t2b_b4 vbn3 vdd 0 rx_mux
xt2bm3 t2b_c1 t2b_c2 t2b_c3 t2b_c4 clk clk t2b_c3 t2b_c4 vbn3 vdd 0 rx_mux
xt3ald t3a_op t3a_on clk t3a_a1 t3a_a2 vdd 0 rx_latch
xt3ale t3a_op t3a_on clk t3a_b1 t3a_b2 vdd 0 rx_latch
xt3alr t3a_hp t3a_hn clk t3a_c1 t3a_c2 vdd 0 rx_latch
Ct3a1 t3a_op 0 20f
Ct3a2 t3a_on 0 20f
Ct3a3 t3a_hp 0 10f
Ct3a4 t3a_hn 0 10f
Ct3al1 t3a_a1 0 20f
Ct3al2 t3a_a2 0 20f
Ct3al3 t3a_b1 0 20f
Ct3al4 t3a_b2 0 20f
Ct3al5 t3a_c1 0 20f
Ct3al6 t3a_c2 0 20f
xt3am1 t3a_a1 t3a_a2 t3a_a3 t3a_a4 clk clk t3a_a3 t3a_a4 vbn3 vdd 0 rx_mux
xt3am2 t3a_b1 t3a_b2 t3a_b3 t3a_b4 clk clk t3a_b3 t3a_b4 vbn3 vdd 0 rx_mux
xt3am3 t3a_c1 t3a_c2 t3a_c3 t3a_c4 clk clk t3a_c3 t3a_c4 vbn3 vdd 0 rx_mux
xt3bld t3b_op t3b_on clk t3b_a1 t3b_a2 vdd 0 rx_latch
xt3ble t3b_op t3b_on clk t3b_b1 t3b_b2 vdd 0 rx_latch
xt3blr t3b_hp t3b_hn clk t3b_c1 t3b_c2 vdd 0 rx_latch
Ct3b1 t3b_op 0 20f
Ct3b2 t3b_on 0 20f
Ct3b3 t3b_hp 0 10f
Ct3b4 t3b_hn 0 10f
Ct3bl1 t3b_a1 0 20f
Ct3bl2 t3b_a2 0 20f
Ct3bl3 t3b_b1 0 20f
Ct3bl4 t3b_b2 0 20f
Ct3bl5 t3b_c1 0 20f
Ct3bl6 t3b_c2 0 20f
xt3bm1 t3b_a1 t3b_a2 t3b_a3 t3b_a4 clk clk t3b_a3 t3b_a4 vbn3 vdd 0 rx_mux
xt3bm2 t3b_b1 t3b_b2 t3b_b3 t3b_b4 clk clk t3b_b3 t3b_b4 vbn3 vdd 0 rx_mux
xt3bm3 t3b_c1 t3b_c2 t3b_c3 t3b_c4 clk clk t3b_c3 t3b_c4 vbn3 vdd 0 rx_mux
xofald ofa_op ofa_on clk ofa_a1 ofa_a2 vdd 0 rx_latch
xofale ofa_op ofa_on clk ofa_b1 ofa_b2 vdd 0 rx_latch
xofalr ofa_hp ofa_hn clk ofa_c1 ofa_c2 vdd 0 rx_latch
Cofa1 ofa_op 0 20f
Cofa2 ofa_on 0 20f
Cofa3 ofa_hp 0 10f
Cofa4 ofa_hn 0 10f
Cofal1 ofa_a1 0 20f
Cofal2 ofa_a2 0 20f
Cofal3 ofa_b1 0 20f
Cofal4 ofa_b2 0 20f
Cofal5 ofa_c1 0 20f
Cofal6 ofa_c2 0 20f
xofam1 ofa_a1 ofa_a2 ofa_a3 ofa_a4 clk clk ofa_a3 ofa_a4 vbn3 vdd 0 rx_mux
xofam2 ofa_b1 ofa_b2 ofa_b3 ofa_b4 clk clk ofa_b3 ofa_b4 vbn3 vdd 0 rx_mux
xofam3 ofa_c1 ofa_c2 ofa_c3 ofa_c4 clk clk ofa_c3 ofa_c4 vbn3 vdd 0 rx_mux
xofbld ofb_op ofb_on clk ofb_a1 ofb_a2 vdd 0 rx_latch
xofble ofb_op ofb_on clk ofb_b1 ofb_b2 vdd 0 rx_latch
xofblr ofb_hp ofb_hn clk ofb_c1 ofb_c2 vdd 0 rx_latch
Cofb1 ofb_op 0 20f
Cofb2 ofb_on 0 20f
Cofb3 ofb_hp 0 10f
Cofb4 ofb_hn 0 10f
Cofbl1 ofb_a1 0 20f
Cofbl2 ofb_a2 0 20f
Cofbl3 ofb_b1 0 20f
Cofbl4 ofb_b2 0 20f
Cofbl5 ofb_c1 0 20f
Cofbl6 ofb_c2 0 20f
xofbm1 ofb_a1 ofb_a2 ofb_a3 ofb_a4 clk clk ofb_a3 ofb_a4 vbn3 vdd 0 rx_mux
xofbm2 ofb_b1 ofb_b2 ofb_b3 ofb_b4 clk clk ofb_b3 ofb_b4 vbn3 vdd 0 rx_mux
xofbm3 ofb_c1 ofb_c2 ofb_c3 ofb_c4 clk clk ofb_c3 ofb_c4 vbn3 vdd 0 rx_mux
xthald tha_op tha_on clk tha_a1 tha_a2 vdd 0 rx_latch
xthale tha_op tha_on clk tha_b1 tha_b2 vdd 0 rx_latch
xthalr tha_hp tha_hn clk tha_c1 tha_c2 vdd 0 rx_latch
Ctha1 tha_op 0 20f
Ctha2 tha_on 0 20f
Ctha3 tha_hp 0 10f
Ctha4 tha_hn 0 10f
Cthal1 tha_a1 0 20f
Cthal2 tha_a2 0 20f
Cthal3 tha_b1 0 20f
Cthal4 tha_b2 0 20f
Cthal5 tha_c1 0 20f
Cthal6 tha_c2 0 20f
xtham1 tha_a1 tha_a2 tha_a3 tha_a4 clk clk tha_a3 tha_a4 vbn3 vdd 0 rx_mux
xtham2 tha_b1 tha_b2 tha_b3 tha_b4 clk clk tha_b3 tha_b4 vbn3 vdd 0 rx_mux
xtham3 tha_c1 tha_c2 tha_c3 tha_c4 clk clk tha_c3 tha_c4 vbn3 vdd 0 rx_mux
xthmld thm_op thm_on clk thm_a1 thm_a2 vdd 0 rx_latch
xthmle thm_op thm_on clk thm_b1 thm_b2 vdd 0 rx_latch
xthmlr thm_hp thm_hn clk thm_c1 thm_c2 vdd 0 rx_latch
Cthm1 thm_op 0 20f
Cthm2 thm_on 0 20f
Cthm3 thm_hp 0 10f
Cthm4 thm_hn 0 10f
Cthml1 thm_a1 0 20f
Cthml2 thm_a2 0 20f
Cthml3 thm_b1 0 20f
Cthml4 thm_b2 0 20f
Cthml5 thm_c1 0 20f
Cthml6 thm_c2 0 20f
xthmm1 thm_a1 thm_a2 thm_a3 thm_a4 clk clk thm_a3 thm_a4 vbn3 vdd 0 rx_mux
xthmm2 thm_b1 thm_b2 thm_b3 thm_b4 clk clk thm_b3 thm_b4 vbn3 vdd 0 rx_mux
xthmm3 thm_c1 thm_c2 thm_c3 thm_c4 clk clk thm_c3 thm_c4 vbn3 vdd 0 rx_mux
xthbld thb_op thb_on clk thb_a1 thb_a2 vdd 0 rx_latch
xthble thb_op thb_on clk thb_b1 thb_b2 vdd 0 rx_latch
xthblr thb_hp thb_hn clk thb_c1 thb_c2 vdd 0 rx_latch
Cthb1 thb_op 0 20f
Cthb2 thb_on 0 20f
Cthb3 thb_hp 0 10f
Cthb4 thb_hn 0 10f
Cthbl1 thb_a1 0 20f
Cthbl2 thb_a2 0 20f
Cthbl3 thb_b1 0 20f
Cthbl4 thb_b2 0 20f
Cthbl5 thb_c1 0 20f
Cthbl6 thb_c2 0 20f
xthbm1 thb_a1 thb_a2 thb_a3 thb_a4 clk clk thb_a3 thb_a4 vbn3 vdd 0 rx_mux
xthbm2 thb_b1 thb_b2 thb_b3 thb_b4 clk clk thb_b3 thb_b4 vbn3 vdd 0 rx_mux
xthbm3 thb_c1 thb_c2 thb_c3 thb_c4 clk clk thb_c3 thb_c4 vbn3 vdd 0 rx_mux
* analysis and measures
.control
op
let nok = 0
let yref = (v(ref_op) - v(ref_on))
let href = v(ref_hp) - v(ref_hn)
let cref = (v(ref_op) + v(ref_on))/2
let dac_t1_lsb_mv = (yref - (v(t1a_op) - v(t1a_on))) * 1000
echo "dac_t1_lsb_mv = $&dac_t1_lsb_mv"
let dac_t1_32_mv = (yref - (v(t1m_op) - v(t1m_on))) * 1000
echo "dac_t1_32_mv = $&dac_t1_32_mv"
let dac_t1_fs_mv = (yref - (v(t1b_op) - v(t1b_on))) * 1000
echo "dac_t1_fs_mv = $&dac_t1_fs_mv"
let dac_t2_lsb_mv = (yref - (v(t2a_op) - v(t2a_on))) * 1000
echo "dac_t2_lsb_mv = $&dac_t2_lsb_mv"
let dac_t2_fs_mv = (yref - (v(t2b_op) - v(t2b_on))) * 1000
echo "dac_t2_fs_mv = $&dac_t2_fs_mv"
let dac_t3_lsb_mv = (yref - (v(t3a_op) - v(t3a_on))) * 1000
echo "dac_t3_lsb_mv = $&dac_t3_lsb_mv"
let dac_t3_fs_mv = (yref - (v(t3b_op) - v(t3b_on))) * 1000
echo "dac_t3_fs_mv = $&dac_t3_fs_mv"
let dac_off_lsb_mv = (yref - (v(ofa_op) - v(ofa_on))) * 1000
echo "dac_off_lsb_mv = $&dac_off_lsb_mv"
let dac_off_fs_mv = (yref - (v(ofb_op) - v(ofb_on))) * 1000
echo "dac_off_fs_mv = $&dac_off_fs_mv"
let dac_th_lsb_mv = (href - (v(tha_hp) - v(tha_hn))) * 1000
echo "dac_th_lsb_mv = $&dac_th_lsb_mv"
let dac_th_16_mv = (href - (v(thm_hp) - v(thm_hn))) * 1000
echo "dac_th_16_mv = $&dac_th_16_mv"
let dac_th_fs_mv = (href - (v(thb_hp) - v(thb_hn))) * 1000
echo "dac_th_fs_mv = $&dac_th_fs_mv"
let dac_th_sum_mv = (yref - (v(thb_op) - v(thb_on))) * 1000
echo "dac_th_sum_mv = $&dac_th_sum_mv"
let cm_t1_mv = ((v(t1b_op) + v(t1b_on))/2 - cref) * 1000
echo "cm_t1_mv = $&cm_t1_mv"
let cm_off_mv = ((v(ofb_op) + v(ofb_on))/2 - cref) * 1000
echo "cm_off_mv = $&cm_off_mv"
let cm_th_mv = ((v(thb_op) + v(thb_on))/2 - cref) * 1000
echo "cm_th_mv = $&cm_th_mv"
echo "sum_cm_ref = $&cref"
.endc
.end
