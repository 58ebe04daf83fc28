* Behavioural divide-by-12 chain
.subckt vq_divchain_behav vdd vss ckd p0 p1 p2 rst_n fb
Aclock [ckd rst_n] [ckd_d rst_d] edge_in
Agate [ckd_d rst_d] gated and_gate
Adivide gated fb_d divide_by_12
Aout [fb_d] [fb] edge_out
.model edge_in adc_bridge(in_low=0.3 in_high=0.4 rise_delay=1e-12 fall_delay=1e-12)
.model and_gate d_and(rise_delay=1e-12 fall_delay=1e-12)
.model divide_by_12 d_fdiv(div_factor=12 high_cycles=6 i_count=0 rise_delay=1e-12 fall_delay=1e-12)
.model edge_out dac_bridge(out_low=0 out_high=0.7 t_rise=15e-12 t_fall=15e-12)
.ends vq_divchain_behav
