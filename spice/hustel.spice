* hustel: the macro, with the test sequencer in d_cosim

* The sequencer RTL runs in Icarus through d_cosim. The deck defines the model
* hustel_seq_model, because only the deck can name the compiled RTL under the
* project root. Bridge thresholds sit at VDD/2 with no unknown band, since a
* 0 to X to 1 input would give the RTL two rising STROBE edges.
* Every output reaches the analog blocks through a kit buffer.

.subckt hustel CARP CARN AMP0 AMP1 AMP2 AMP3 AMP4 AMP5 TEST STROBE RFOUT ATEST
+ VDD VDRAIN VSS fcarrier=1.6e9
.model hustel_seq_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=5p fall_delay=5p)
.model hustel_seq_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise=50p t_fall=50p)

* sequencer
ASEQIN [AMP0 AMP1 AMP2 AMP3 AMP4 AMP5 TEST STROBE]
+ [DAMP0 DAMP1 DAMP2 DAMP3 DAMP4 DAMP5 DTEST DSTROBE] hustel_seq_in
* d_cosim takes the vectors most significant bit first
ASEQ [DSTROBE DTEST DAMP5 DAMP4 DAMP3 DAMP2 DAMP1 DAMP0]
+ [DDISCH DSEL4 DSEL3 DSEL2 DSEL1 DSEL0 DCODE5 DCODE4 DCODE3 DCODE2 DCODE1 DCODE0] hustel_seq_model
ASEQOUT [DCODE0 DCODE1 DCODE2 DCODE3 DCODE4 DCODE5 DSEL0 DSEL1 DSEL2 DSEL3 DSEL4 DDISCH]
+ [QCODE0 QCODE1 QCODE2 QCODE3 QCODE4 QCODE5 QSEL0 QSEL1 QSEL2 QSEL3 QSEL4 QDISCH] hustel_seq_out

* output buffers
XBCODE0 QCODE0 VSS VSS VDD VDD CODE0 sky130_fd_sc_hd__buf_2
XBCODE1 QCODE1 VSS VSS VDD VDD CODE1 sky130_fd_sc_hd__buf_2
XBCODE2 QCODE2 VSS VSS VDD VDD CODE2 sky130_fd_sc_hd__buf_2
XBCODE3 QCODE3 VSS VSS VDD VDD CODE3 sky130_fd_sc_hd__buf_2
XBCODE4 QCODE4 VSS VSS VDD VDD CODE4 sky130_fd_sc_hd__buf_2
XBCODE5 QCODE5 VSS VSS VDD VDD CODE5 sky130_fd_sc_hd__buf_2
XBSEL0 QSEL0 VSS VSS VDD VDD SEL0 sky130_fd_sc_hd__buf_2
XBSEL1 QSEL1 VSS VSS VDD VDD SEL1 sky130_fd_sc_hd__buf_2
XBSEL2 QSEL2 VSS VSS VDD VDD SEL2 sky130_fd_sc_hd__buf_2
XBSEL3 QSEL3 VSS VSS VDD VDD SEL3 sky130_fd_sc_hd__buf_2
XBSEL4 QSEL4 VSS VSS VDD VDD SEL4 sky130_fd_sc_hd__buf_2
XBDISCH QDISCH VSS VSS VDD VDD DISCH sky130_fd_sc_hd__buf_8

* amplifier
XPA CARP CARN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 SEL0 SEL1 SEL2 SEL3 SEL4 DISCH
+ RFOUT ATEST VDD VDRAIN VSS hustel_pa fcarrier={fcarrier}
.ends hustel
