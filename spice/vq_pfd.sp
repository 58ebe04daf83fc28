* Three-state phase detector
.subckt vq_pfd vdd vss ref fb up upb dn dnb

* Input buffers
* The flip-flops trip at an NMOS threshold, so a slow input edge arrived late. An inverter with its
* threshold near vdd/2 takes each input first, which cuts the error from a 35 ps edge from 8 ps to about 1 ps.
* 8 fins each: high gain at the threshold
Np_ref_buffer ref_bar ref vdd vdd pmos_lvt l=20n nfin=8
Nn_ref_buffer ref_bar ref vss vss nmos_lvt l=20n nfin=8
Np_fb_buffer fb_bar fb vdd vdd pmos_lvt l=20n nfin=8
Nn_fb_buffer fb_bar fb vss vss nmos_lvt l=20n nfin=8
* 1 fin each: light load on the first inverter, drives two 2-fin gates
Np_ref_restore ref_in ref_bar vdd vdd pmos_lvt l=20n nfin=1
Nn_ref_restore ref_in ref_bar vss vss nmos_lvt l=20n nfin=1
Np_fb_restore fb_in fb_bar vdd vdd pmos_lvt l=20n nfin=1
Nn_fb_restore fb_in fb_bar vss vss nmos_lvt l=20n nfin=1

* Reference flip-flop, first stage
* 2 fins: series pull-up of the precharge, twice the pull-down
Np_ref_clock ref_stack ref_in vdd vdd pmos_lvt l=20n nfin=2
Np_ref_reset ref_first reset ref_stack vdd pmos_lvt l=20n nfin=2
* 1 fin: discharge only has to beat the second stage
Nn_ref_reset ref_first reset vss vss nmos_lvt l=20n nfin=1

* Reference flip-flop, second stage
* 2 fins: precharge sets the end of the reset pulse
Np_ref_precharge ref_second ref_first vdd vdd pmos_lvt l=20n nfin=2
* 2 fins each: series evaluate path sets the up edge
Nn_ref_evaluate ref_second ref_in ref_foot vss nmos_lvt l=20n nfin=2
Nn_ref_foot ref_foot ref_first vss vss nmos_lvt l=20n nfin=2
* Keep the second stage from floating while ref is low, so the operating point and long waits without a fb edge stay defined.
* 1 fin, 60 nm each: weak enough to lose to the evaluate and precharge paths
Np_ref_keep ref_second up_state vdd vdd pmos_lvt l=60n nfin=1
Nn_ref_keep ref_second up_state vss vss nmos_lvt l=60n nfin=1

* Feedback flip-flop, first stage
* Same sizes as the reference side so up and dn edges match
Np_fb_clock fb_stack fb_in vdd vdd pmos_lvt l=20n nfin=2
Np_fb_reset fb_first reset fb_stack vdd pmos_lvt l=20n nfin=2
Nn_fb_reset fb_first reset vss vss nmos_lvt l=20n nfin=1

* Feedback flip-flop, second stage
Np_fb_precharge fb_second fb_first vdd vdd pmos_lvt l=20n nfin=2
Nn_fb_evaluate fb_second fb_in fb_foot vss nmos_lvt l=20n nfin=2
Nn_fb_foot fb_foot fb_first vss vss nmos_lvt l=20n nfin=2
* 1 fin, 60 nm each: same keeper as the reference side
Np_fb_keep fb_second dn_state vdd vdd pmos_lvt l=60n nfin=1
Nn_fb_keep fb_second dn_state vss vss nmos_lvt l=60n nfin=1

* Reset when both outputs are high
* 2 fins each: series PMOS of the NOR
Np_reset_a reset_stack ref_second vdd vdd pmos_lvt l=20n nfin=2
Np_reset_b reset_early fb_second reset_stack vdd pmos_lvt l=20n nfin=2
* 1 fin each: parallel pull-downs
Nn_reset_a reset_early ref_second vss vss nmos_lvt l=20n nfin=1
Nn_reset_b reset_early fb_second vss vss nmos_lvt l=20n nfin=1

* Delay the reset
* Two inverters give the pump switches time to turn fully on, so there is no dead zone.
* 1 fin each: slow first inverter
Np_delay_a reset_late reset_early vdd vdd pmos_lvt l=20n nfin=1
Nn_delay_a reset_late reset_early vss vss nmos_lvt l=20n nfin=1
* 2 fins each: drives four gates of both flip-flops
Np_delay_b reset reset_late vdd vdd pmos_lvt l=20n nfin=2
Nn_delay_b reset reset_late vss vss nmos_lvt l=20n nfin=2

* Up outputs
* 4 fins each: up_state must settle before the reset comes. At 2 fins the side that fired last was still
* rising when reset arrived and fell sooner, so near lock the net charge moved 1.21 x Icp a ps of error.
Np_up_inv up_state ref_second vdd vdd pmos_lvt l=20n nfin=4
Nn_up_inv up_state ref_second vss vss nmos_lvt l=20n nfin=4
* 2 fins each: inverter for upb
Np_upb_inv upb up_state vdd vdd pmos_lvt l=20n nfin=2
Nn_upb_inv upb up_state vss vss nmos_lvt l=20n nfin=2
* 1 fin each: always-on pass gate matches the inverter delay within 1 ps
Nn_up_pass up_state vdd up vss nmos_lvt l=20n nfin=1
Np_up_pass up_state vss up vdd pmos_lvt l=20n nfin=1

* Down outputs
* Same sizes as the up outputs, 4 fins each so that dn_state settles before the reset too
Np_dn_inv dn_state fb_second vdd vdd pmos_lvt l=20n nfin=4
Nn_dn_inv dn_state fb_second vss vss nmos_lvt l=20n nfin=4
Np_dnb_inv dnb dn_state vdd vdd pmos_lvt l=20n nfin=2
Nn_dnb_inv dnb dn_state vss vss nmos_lvt l=20n nfin=2
Nn_dn_pass dn_state vdd dn vss nmos_lvt l=20n nfin=1
Np_dn_pass dn_state vss dn vdd pmos_lvt l=20n nfin=1

* Wire loads
Cw1 ref_stack vss {cwire}
Cw2 ref_first vss {cwire}
Cw3 ref_second vss {cwire}
Cw4 ref_foot vss {cwire}
Cw5 fb_stack vss {cwire}
Cw6 fb_first vss {cwire}
Cw7 fb_second vss {cwire}
Cw8 fb_foot vss {cwire}
Cw9 reset_stack vss {cwire}
Cw10 reset_early vss {cwire}
Cw11 reset_late vss {cwire}
Cw12 reset vss {cwire}
Cw13 up_state vss {cwire}
Cw14 dn_state vss {cwire}
Cw15 ref_bar vss {cwire}
Cw16 ref_in vss {cwire}
Cw17 fb_bar vss {cwire}
Cw18 fb_in vss {cwire}
.ends vq_pfd
