* Divide-by-2/3 cell
.subckt vq_div23 vdd vss fin modin p rst_n fout modout

* Clock and reset inverters
* 2 fins each: clock_bar drives eight clock gates of 1 or 2 fins
Nclock_bar_n clock_bar fin vss vss nmos_lvt l=20n nfin=2
Nclock_bar_p clock_bar fin vdd vdd pmos_lvt l=20n nfin=2
* 1 fin each: reset is static while the cell counts
Nreset_n reset rst_n vss vss nmos_lvt l=20n nfin=1
Nreset_p reset rst_n vdd vdd pmos_lvt l=20n nfin=1

* Count latch, open while fin is low
* The reset blocks the pull-up because this latch is the only one whose input disagrees with the reset state while fin runs.
* 2 fins each: three PMOS in series on the rising edge of count_bar
Ncount_clock_p count_bar fin count_up vdd pmos_lvt l=20n nfin=2
Ncount_block_p count_up reset count_rail vdd pmos_lvt l=20n nfin=2
Ncount_state_p count_rail state_bar vdd vdd pmos_lvt l=20n nfin=2
Ncount_swallow_p count_rail swallow_bar vdd vdd pmos_lvt l=20n nfin=2
* 2 fins each: three NMOS in series on the falling edge of count_bar
Ncount_clock_n count_bar clock_bar count_down vss nmos_lvt l=20n nfin=2
Ncount_state_n count_down state_bar count_foot vss nmos_lvt l=20n nfin=2
Ncount_swallow_n count_foot swallow_bar vss vss nmos_lvt l=20n nfin=2
* 1 fin: only has to beat the 1-fin keeper
Ncount_reset_n count_bar reset vss vss nmos_lvt l=20n nfin=1
* 1 fin each: weak keeper, stacked, so the clocked gate wins at once
Ncount_keep_p1 count_keep_up count vdd vdd pmos_lvt l=20n nfin=1
Ncount_keep_p2 count_bar clock_bar count_keep_up vdd pmos_lvt l=20n nfin=1
Ncount_keep_n2 count_bar fin count_keep_down vss nmos_lvt l=20n nfin=1
Ncount_keep_n1 count_keep_down count vss vss nmos_lvt l=20n nfin=1
* 2 fins each: drives the state latch input and the keeper
Ncount_out_n count count_bar vss vss nmos_lvt l=20n nfin=2
Ncount_out_p count count_bar vdd vdd pmos_lvt l=20n nfin=2

* State latch, open while fin is high
* 2 fins each: two in series, sets the clock-to-fout delay
Nstate_data_p state_up count vdd vdd pmos_lvt l=20n nfin=2
Nstate_clock_p state_bar clock_bar state_up vdd pmos_lvt l=20n nfin=2
Nstate_clock_n state_bar fin state_down vss nmos_lvt l=20n nfin=2
Nstate_data_n state_down count vss vss nmos_lvt l=20n nfin=2
* 1 fin: only has to beat the 1-fin keeper
Nstate_reset_n state_bar reset vss vss nmos_lvt l=20n nfin=1
* 1 fin each: weak keeper
Nstate_keep_p1 state_keep_up fout vdd vdd pmos_lvt l=20n nfin=1
Nstate_keep_p2 state_bar fin state_keep_up vdd pmos_lvt l=20n nfin=1
Nstate_keep_n2 state_bar clock_bar state_keep_down vss nmos_lvt l=20n nfin=1
Nstate_keep_n1 state_keep_down fout vss vss nmos_lvt l=20n nfin=1
* 3 fins each: fout clocks the next cell, about 16 fins of gate
Nstate_out_n fout state_bar vss vss nmos_lvt l=20n nfin=3
Nstate_out_p fout state_bar vdd vdd pmos_lvt l=20n nfin=3

* Modulus latch, open while fin is low
* 1 fin each: modin has a period and a half to settle
Nmod_clock_p modout_bar fin mod_rail vdd pmos_lvt l=20n nfin=1
Nmod_in_p mod_rail modin vdd vdd pmos_lvt l=20n nfin=1
Nmod_fout_p mod_rail fout vdd vdd pmos_lvt l=20n nfin=1
Nmod_clock_n modout_bar clock_bar mod_down vss nmos_lvt l=20n nfin=1
Nmod_in_n mod_down modin mod_foot vss nmos_lvt l=20n nfin=1
Nmod_fout_n mod_foot fout vss vss nmos_lvt l=20n nfin=1
* 1 fin: only has to beat the 1-fin keeper
Nmod_reset_p modout_bar rst_n vdd vdd pmos_lvt l=20n nfin=1
* 1 fin each: weak keeper
Nmod_keep_p1 mod_keep_up modout vdd vdd pmos_lvt l=20n nfin=1
Nmod_keep_p2 modout_bar clock_bar mod_keep_up vdd pmos_lvt l=20n nfin=1
Nmod_keep_n2 modout_bar fin mod_keep_down vss nmos_lvt l=20n nfin=1
Nmod_keep_n1 mod_keep_down modout vss vss nmos_lvt l=20n nfin=1
* 2 fins each: modout leaves the cell
Nmod_out_n modout modout_bar vss vss nmos_lvt l=20n nfin=2
Nmod_out_p modout modout_bar vdd vdd pmos_lvt l=20n nfin=2

* Swallow latch, open while fin is high
* 1 fin each: swallow_bar has a whole period to reach the count latch
Nswallow_clock_p swallow_bar clock_bar swallow_rail vdd pmos_lvt l=20n nfin=1
Nswallow_mod_p swallow_rail modout vdd vdd pmos_lvt l=20n nfin=1
Nswallow_p_p swallow_rail p vdd vdd pmos_lvt l=20n nfin=1
Nswallow_clock_n swallow_bar fin swallow_down vss nmos_lvt l=20n nfin=1
Nswallow_mod_n swallow_down modout swallow_foot vss nmos_lvt l=20n nfin=1
Nswallow_p_n swallow_foot p vss vss nmos_lvt l=20n nfin=1
* 1 fin: only has to beat the 1-fin keeper
Nswallow_reset_p swallow_bar rst_n vdd vdd pmos_lvt l=20n nfin=1
* 1 fin each: weak keeper
Nswallow_keep_p1 swallow_keep_up swallow vdd vdd pmos_lvt l=20n nfin=1
Nswallow_keep_p2 swallow_bar fin swallow_keep_up vdd pmos_lvt l=20n nfin=1
Nswallow_keep_n2 swallow_bar clock_bar swallow_keep_down vss nmos_lvt l=20n nfin=1
Nswallow_keep_n1 swallow_keep_down swallow vss vss nmos_lvt l=20n nfin=1
* 1 fin each: drives the keeper alone
Nswallow_out_n swallow swallow_bar vss vss nmos_lvt l=20n nfin=1
Nswallow_out_p swallow swallow_bar vdd vdd pmos_lvt l=20n nfin=1

* Wire loads
Cw1 clock_bar vss {cwire}
Cw2 reset vss {cwire}
Cw3 count_bar vss {cwire}
Cw4 count_up vss {cwire}
Cw5 count_rail vss {cwire}
Cw6 count_down vss {cwire}
Cw7 count_foot vss {cwire}
Cw8 count_keep_up vss {cwire}
Cw9 count_keep_down vss {cwire}
Cw10 count vss {cwire}
Cw11 state_bar vss {cwire}
Cw12 state_up vss {cwire}
Cw13 state_down vss {cwire}
Cw14 state_keep_up vss {cwire}
Cw15 state_keep_down vss {cwire}
Cw16 modout_bar vss {cwire}
Cw17 mod_rail vss {cwire}
Cw18 mod_down vss {cwire}
Cw19 mod_foot vss {cwire}
Cw20 mod_keep_up vss {cwire}
Cw21 mod_keep_down vss {cwire}
Cw22 swallow_bar vss {cwire}
Cw23 swallow_rail vss {cwire}
Cw24 swallow_down vss {cwire}
Cw25 swallow_foot vss {cwire}
Cw26 swallow_keep_up vss {cwire}
Cw27 swallow_keep_down vss {cwire}
Cw28 swallow vss {cwire}
.ends vq_div23
