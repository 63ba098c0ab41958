.subckt ape_logic vdd vss clk rst_n cmp t0 t1 t2 t3 t4 srch az done

* INPUT BUFFERS
xbuf_clk clk_buf clk vdd vss sg13g2_buf_1
xbuf_rst rst_buf rst_n vdd vss sg13g2_buf_1
xbuf_cmp cmp_buf cmp vdd vss sg13g2_buf_1

* SEARCH LOGIC
asample [clk_buf rst_buf cmp_buf] [clk_d rst_d cmp_d] logic_in
asar [clk_d rst_d cmp_d] [t4_d t3_d t2_d t1_d t0_d srch_d az_d done_d] logic_sar
adrive [t4_d t3_d t2_d t1_d t0_d srch_d az_d done_d] [t4_l t3_l t2_l t1_l t0_l srch_l az_l done_l] logic_out

* Both thresholds sit at mid-supply, so that an input edge never passes through the unknown state,
* which Icarus would take as a second clock edge.
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p

* ngspice lowers the case of this path. signoff replaces $ROOT and links the file into each run folder,
* so a deck run by hand needs a path in lower case. The delay stands for the flip-flops' clock to output.
.model logic_sar d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/ape_sar.vvp"] delay=200p

.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

* OUTPUT BUFFERS
xbuf_t4 t4 t4_l vdd vss sg13g2_buf_1
xbuf_t3 t3 t3_l vdd vss sg13g2_buf_1
xbuf_t2 t2 t2_l vdd vss sg13g2_buf_1
xbuf_t1 t1 t1_l vdd vss sg13g2_buf_1
xbuf_t0 t0 t0_l vdd vss sg13g2_buf_1
xbuf_srch srch srch_l vdd vss sg13g2_buf_1
xbuf_az az az_l vdd vss sg13g2_buf_1
xbuf_done done done_l vdd vss sg13g2_buf_1

.ends
