* Divider chain, N from 8 to 15
.subckt vq_divchain vdd vss ckd p0 p1 p2 rst_n fb

* Synchroniser clock
* 1 fin each: four 1-fin clock gates
Nsync_clock_n ckd_bar ckd vss vss nmos_lvt l=20n nfin=1
Nsync_clock_p ckd_bar ckd vdd vdd pmos_lvt l=20n nfin=1

* First flip-flop, master
* rst_n low clears both flip-flops at once, so reset reaches the cells even with ckd stopped.
* 1 fin each: the data input is tied high, so only the pull-down is clocked
Nfirst_master_clock_n first_master_bar ckd_bar first_master_down vss nmos_lvt l=20n nfin=1
Nfirst_master_block_n first_master_down rst_n vss vss nmos_lvt l=20n nfin=1
* 1 fin: clears against the 1-fin keeper
Nfirst_master_clear_p first_master_bar rst_n vdd vdd pmos_lvt l=20n nfin=1
* 1 fin each: weak keeper
Nfirst_master_keep_p1 first_master_keep_up first_master vdd vdd pmos_lvt l=20n nfin=1
Nfirst_master_keep_p2 first_master_bar ckd_bar first_master_keep_up vdd pmos_lvt l=20n nfin=1
Nfirst_master_keep_n2 first_master_bar ckd first_master_keep_down vss nmos_lvt l=20n nfin=1
Nfirst_master_keep_n1 first_master_keep_down first_master vss vss nmos_lvt l=20n nfin=1
* 1 fin each: drives the slave and the keeper
Nfirst_master_out_n first_master first_master_bar vss vss nmos_lvt l=20n nfin=1
Nfirst_master_out_p first_master first_master_bar vdd vdd pmos_lvt l=20n nfin=1

* First flip-flop, slave
* 1 fin each: a whole period to settle
Nfirst_slave_data_p first_slave_up first_master vdd vdd pmos_lvt l=20n nfin=1
Nfirst_slave_clock_p first_slave_bar ckd_bar first_slave_up vdd pmos_lvt l=20n nfin=1
Nfirst_slave_clock_n first_slave_bar ckd first_slave_down vss nmos_lvt l=20n nfin=1
Nfirst_slave_data_n first_slave_down first_master vss vss nmos_lvt l=20n nfin=1
* 1 fin: clears against the 1-fin keeper
Nfirst_slave_clear_p first_slave_bar rst_n vdd vdd pmos_lvt l=20n nfin=1
* 1 fin each: weak keeper
Nfirst_slave_keep_p1 first_slave_keep_up first_sync vdd vdd pmos_lvt l=20n nfin=1
Nfirst_slave_keep_p2 first_slave_bar ckd first_slave_keep_up vdd pmos_lvt l=20n nfin=1
Nfirst_slave_keep_n2 first_slave_bar ckd_bar first_slave_keep_down vss nmos_lvt l=20n nfin=1
Nfirst_slave_keep_n1 first_slave_keep_down first_sync vss vss nmos_lvt l=20n nfin=1
* 1 fin each: drives the second flip-flop and the keeper
Nfirst_slave_out_n first_sync first_slave_bar vss vss nmos_lvt l=20n nfin=1
Nfirst_slave_out_p first_sync first_slave_bar vdd vdd pmos_lvt l=20n nfin=1

* Second flip-flop, master
* 1 fin each: a whole period to settle
Nsecond_master_data_p second_master_up first_sync vdd vdd pmos_lvt l=20n nfin=1
Nsecond_master_clock_p second_master_bar ckd second_master_up vdd pmos_lvt l=20n nfin=1
Nsecond_master_clock_n second_master_bar ckd_bar second_master_down vss nmos_lvt l=20n nfin=1
Nsecond_master_data_n second_master_down first_sync vss vss nmos_lvt l=20n nfin=1
* 1 fin: clears against the 1-fin keeper
Nsecond_master_clear_p second_master_bar rst_n vdd vdd pmos_lvt l=20n nfin=1
* 1 fin each: weak keeper
Nsecond_master_keep_p1 second_master_keep_up second_master vdd vdd pmos_lvt l=20n nfin=1
Nsecond_master_keep_p2 second_master_bar ckd_bar second_master_keep_up vdd pmos_lvt l=20n nfin=1
Nsecond_master_keep_n2 second_master_bar ckd second_master_keep_down vss nmos_lvt l=20n nfin=1
Nsecond_master_keep_n1 second_master_keep_down second_master vss vss nmos_lvt l=20n nfin=1
* 1 fin each: drives the slave and the keeper
Nsecond_master_out_n second_master second_master_bar vss vss nmos_lvt l=20n nfin=1
Nsecond_master_out_p second_master second_master_bar vdd vdd pmos_lvt l=20n nfin=1

* Second flip-flop, slave
* 1 fin each: a whole period to settle
Nsecond_slave_data_p second_slave_up second_master vdd vdd pmos_lvt l=20n nfin=1
Nsecond_slave_clock_p second_slave_bar ckd_bar second_slave_up vdd pmos_lvt l=20n nfin=1
Nsecond_slave_clock_n second_slave_bar ckd second_slave_down vss nmos_lvt l=20n nfin=1
Nsecond_slave_data_n second_slave_down second_master vss vss nmos_lvt l=20n nfin=1
* 1 fin: clears against the 1-fin keeper
Nsecond_slave_clear_p second_slave_bar rst_n vdd vdd pmos_lvt l=20n nfin=1
* 1 fin each: weak keeper
Nsecond_slave_keep_p1 second_slave_keep_up rst_sync vdd vdd pmos_lvt l=20n nfin=1
Nsecond_slave_keep_p2 second_slave_bar ckd second_slave_keep_up vdd pmos_lvt l=20n nfin=1
Nsecond_slave_keep_n2 second_slave_bar ckd_bar second_slave_keep_down vss nmos_lvt l=20n nfin=1
Nsecond_slave_keep_n1 second_slave_keep_down rst_sync vss vss nmos_lvt l=20n nfin=1
* 2 fins each: rst_sync reaches three cells within half a ckd period
Nsecond_slave_out_n rst_sync second_slave_bar vss vss nmos_lvt l=20n nfin=2
Nsecond_slave_out_p rst_sync second_slave_bar vdd vdd pmos_lvt l=20n nfin=2

* Divider cells, fastest first
Xfirst vdd vss ckd mod_second p0 rst_sync fout_first mod_first vq_div23
Xsecond vdd vss fout_first mod_third p1 rst_sync fout_second mod_second vq_div23
Xthird vdd vss fout_second vdd p2 rst_sync fout_third mod_third vq_div23

* Output buffer
* Take fb from the last cell's fout, whose reset state makes the release edge act as an fb edge for every N.
* 1 fin each: light load on fout_third
Nbuffer_a_n fb_bar fout_third vss vss nmos_lvt l=20n nfin=1
Nbuffer_a_p fb_bar fout_third vdd vdd pmos_lvt l=20n nfin=1
* 3 fins each: the detector input of about 4 fins plus wire
Nbuffer_b_n fb fb_bar vss vss nmos_lvt l=20n nfin=3
Nbuffer_b_p fb fb_bar vdd vdd pmos_lvt l=20n nfin=3

* Wire loads
Cw1 ckd_bar vss {cwire}
Cw2 first_master_bar vss {cwire}
Cw3 first_master_down vss {cwire}
Cw4 first_master_keep_up vss {cwire}
Cw5 first_master_keep_down vss {cwire}
Cw6 first_master vss {cwire}
Cw7 first_slave_bar vss {cwire}
Cw8 first_slave_up vss {cwire}
Cw9 first_slave_down vss {cwire}
Cw10 first_slave_keep_up vss {cwire}
Cw11 first_slave_keep_down vss {cwire}
Cw12 first_sync vss {cwire}
Cw13 second_master_bar vss {cwire}
Cw14 second_master_up vss {cwire}
Cw15 second_master_down vss {cwire}
Cw16 second_master_keep_up vss {cwire}
Cw17 second_master_keep_down vss {cwire}
Cw18 second_master vss {cwire}
Cw19 second_slave_bar vss {cwire}
Cw20 second_slave_up vss {cwire}
Cw21 second_slave_down vss {cwire}
Cw22 second_slave_keep_up vss {cwire}
Cw23 second_slave_keep_down vss {cwire}
Cw24 rst_sync vss {cwire}
Cw25 fout_first vss {cwire}
Cw26 fout_second vss {cwire}
Cw27 fout_third vss {cwire}
Cw28 mod_first vss {cwire}
Cw29 mod_second vss {cwire}
Cw30 mod_third vss {cwire}
Cw31 fb_bar vss {cwire}
.ends vq_divchain
