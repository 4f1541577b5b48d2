* trim_sar through d_cosim behind its bridges

.subckt trim_logic VDD VSS READY DEC RSTL DUMPL GATEL T0 T1 T2 T3 T4 T5 CAL DONE

* INPUT BRIDGES
ain [READY DEC RSTL DUMPL GATEL] [ready_d dec_d rst_n_d dump_d gate_d] trim_logic_sense

* SEARCH
* The output delay is the READY to TRIM constraint of the flow, so the channel sees the latest code that timing signoff allows.
asearch [ready_d dec_d rst_n_d dump_d gate_d] [trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d cal_d done_d] trim_logic_search

* OUTPUT BRIDGES
aout [trim0_d trim1_d trim2_d trim3_d trim4_d trim5_d cal_d done_d] [T0 T1 T2 T3 T4 T5 CAL DONE] trim_logic_drive

.model trim_logic_sense adc_bridge (in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=20p fall_delay=20p)
.model trim_logic_search d_cosim (simulation="$ROOT/build/cosim/trim_logic.so" delay=4n)
.model trim_logic_drive dac_bridge (out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1f t_rise=20p t_fall=20p)

.ends
