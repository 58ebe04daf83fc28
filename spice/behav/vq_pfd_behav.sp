* Behavioural phase-frequency detector
.subckt vq_pfd_behav vdd vss ref fb up upb dn dnb
Ain [ref fb] [ref_d fb_d] edge_in
Ahigh one pull_high
Aup one ref_d null reset up_d upb_d flop
Adn one fb_d null reset dn_d dnb_d flop
Areset [up_d dn_d] reset reset_and
Aout [up_d upb_d dn_d dnb_d] [up upb dn dnb] edge_out
.model edge_in adc_bridge(in_low=0.3 in_high=0.4 rise_delay=1e-12 fall_delay=1e-12)
.model pull_high d_pullup
.model flop d_dff(clk_delay=10e-12 reset_delay=10e-12)
.model reset_and d_and(rise_delay=40e-12 fall_delay=5e-12)
.model edge_out dac_bridge(out_low=0 out_high=0.7 t_rise=10e-12 t_fall=10e-12)
.ends vq_pfd_behav
