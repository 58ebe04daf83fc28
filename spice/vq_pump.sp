* Current-steering charge pump
.subckt vq_pump vdd vss up upb dn dnb en icp_ctl vc_lo vc_mid vc_hi vlo vref vhi vctrl

* Reference mirror
* The diode sits behind a quarter copy of the down switch, so its drain sees about the
* same switch drop as the sink at every trim code and Icp stays 3.625 x I_ctl.
* 3 fins slvt: a quarter of Nn_dn, always on
Nn_ref_switch icp_ctl vdd ref_drain vss nmos_slvt l=20n nfin=3
* 32 fins, 80 nm: 0.6 uA a fin at 19 uA keeps the mirror near weak inversion, so the
* 4:1 ratio holds within 1.5 % from k = 0 to 7
Nn_ref ref_drain icp_ctl vss vss nmos_lvt l=80n nfin=32
* 32 fins: unit copy of I_ctl for the PMOS bias
Nn_copy pbias icp_ctl vss vss nmos_lvt l=80n nfin=32
* 6 fins, 40 nm: low density gives the PMOS tails and buffer load headroom
Np_bias pbias pbias vdd vdd pmos_lvt l=40n nfin=6

* Down sink and up source
* 116 fins: 3.625 times the reference. The detector and pump move 1.08 x Icp a ps near lock,
* so Icp is 0.906 of the loop budget's 4 x I_ctl to keep the bandwidth centred.
Nn_sink sink sink_bias vss vss nmos_lvt l=80n nfin=116
* 32 fins: stays a source for 1.5 times the untrimmed Icp at the top of the window at 0.665 V
Np_source feed source_bias vdd vdd pmos_lvt l=20n nfin=32

* Turn both sources off while disabled
* Stopping the currents lets the sink and feed nodes settle at the dummy voltage, so the open vctrl switches see no drain-source voltage and hold leakage stays low.
* 2 fins each: pass gates on static gate nodes
Nn_sink_pass icp_ctl en sink_bias vss nmos_lvt l=20n nfin=2
Np_sink_pass icp_ctl enb sink_bias vdd pmos_lvt l=20n nfin=2
Nn_source_pass pset en source_bias vss nmos_lvt l=20n nfin=2
Np_source_pass pset enb source_bias vdd pmos_lvt l=20n nfin=2
* 1 fin each: pull the gates to their off rails
Nn_sink_off sink_bias enb vss vss nmos_lvt l=20n nfin=1
Np_source_off source_bias en vdd vdd pmos_lvt l=20n nfin=1

* Steering switches
* 12 fins slvt: 56 uA (k = 7) at the top of the window with a drop that the reference switch copies
Nn_dn sink dn_drive vctrl vss nmos_slvt l=20n nfin=12
* 12 fins slvt: matches the vctrl switch so the sink sees the same drop
Nn_dnb sink dnb_drive dummy vss nmos_slvt l=20n nfin=12
* 12 fins slvt: 56 uA (k = 7) at the bottom of the window
Np_up feed upb_drive vctrl vdd pmos_slvt l=20n nfin=12
* 12 fins slvt: matches the vctrl switch
Np_upb feed up_drive dummy vdd pmos_slvt l=20n nfin=12

* Replica branch at one quarter
* 8 fins: quarter of the up source
Np_replica replica_feed pset vdd vdd pmos_lvt l=20n nfin=8
* 3 fins: quarter of a steering switch, always on
Np_replica_switch replica_feed vss replica vdd pmos_slvt l=20n nfin=3
* 3 fins: quarter of a steering switch, always on
Nn_replica_switch replica_sink vdd replica vss nmos_slvt l=20n nfin=3
* 29 fins: quarter of the down sink
Nn_replica replica_sink icp_ctl vss vss nmos_lvt l=80n nfin=29

* Enable gating of the switch drives
* 1 fin each: inverter drives four static gates
Np_enable enb en vdd vdd pmos_lvt l=20n nfin=1
Nn_enable enb en vss vss nmos_lvt l=20n nfin=1

* Pass the detector outputs while enabled
* 2 fins each: pass gates add a few ps, the same on all four paths
Nn_up_pass up en up_gate vss nmos_lvt l=20n nfin=2
Np_up_pass up enb up_gate vdd pmos_lvt l=20n nfin=2
Nn_upb_pass upb en upb_gate vss nmos_lvt l=20n nfin=2
Np_upb_pass upb enb upb_gate vdd pmos_lvt l=20n nfin=2
Nn_dn_pass dn en dn_gate vss nmos_lvt l=20n nfin=2
Np_dn_pass dn enb dn_gate vdd pmos_lvt l=20n nfin=2
Nn_dnb_pass dnb en dnb_gate vss nmos_lvt l=20n nfin=2
Np_dnb_pass dnb enb dnb_gate vdd pmos_lvt l=20n nfin=2

* Park both currents on the dummy while disabled
* 1 fin each: holds a static gate only
Nn_up_park up_gate enb vss vss nmos_lvt l=20n nfin=1
Np_upb_park upb_gate en vdd vdd pmos_lvt l=20n nfin=1
Nn_dn_park dn_gate enb vss vss nmos_lvt l=20n nfin=1
Np_dnb_park dnb_gate en vdd vdd pmos_lvt l=20n nfin=1

* Switch drivers
* The skewed first stages let the switch that turns on move ahead of the one that turns off, so the two switches
* of a pair overlap at every crossing and the feed and sink nodes never float.
* 2 fins P, 1 fin N: fast rising first stage
Np_up_first up_turn up_gate vdd vdd pmos_lvt l=20n nfin=2
Nn_up_first up_turn up_gate vss vss nmos_lvt l=20n nfin=1
Np_upb_first upb_turn upb_gate vdd vdd pmos_lvt l=20n nfin=2
Nn_upb_first upb_turn upb_gate vss vss nmos_lvt l=20n nfin=1
* 6 fins each: edges of about 10 ps on a 12-fin switch gate, so the crossing time
* moves little across the window
Np_up_second up_drive up_turn vdd vdd pmos_lvt l=20n nfin=6
Nn_up_second up_drive up_turn vss vss nmos_lvt l=20n nfin=6
Np_upb_second upb_drive upb_turn vdd vdd pmos_lvt l=20n nfin=6
Nn_upb_second upb_drive upb_turn vss vss nmos_lvt l=20n nfin=6
* 1 fin P, 2 fins N: fast falling first stage
Np_dn_first dn_turn dn_gate vdd vdd pmos_lvt l=20n nfin=1
Nn_dn_first dn_turn dn_gate vss vss nmos_lvt l=20n nfin=2
Np_dnb_first dnb_turn dnb_gate vdd vdd pmos_lvt l=20n nfin=1
Nn_dnb_first dnb_turn dnb_gate vss vss nmos_lvt l=20n nfin=2
* 4 fins P on the vctrl switch: its gate rises a little later than the up switch's
* falls, which cancels the extra on-time of the NMOS switch at zero phase error
Np_dn_second dn_drive dn_turn vdd vdd pmos_lvt l=20n nfin=4
Nn_dn_second dn_drive dn_turn vss vss nmos_lvt l=20n nfin=6
* 6 fins each: as the up drivers
Np_dnb_second dnb_drive dnb_turn vdd vdd pmos_lvt l=20n nfin=6
Nn_dnb_second dnb_drive dnb_turn vss vss nmos_lvt l=20n nfin=6

* Dummy buffer input pairs
* 32 fins, 80 nm: unit I_ctl tail
Nn_buffer_tail buffer_ntail icp_ctl vss vss nmos_lvt l=80n nfin=32
* 2 fins slvt: covers vctrl from 0.30 V up
Nn_buffer_plus buffer_nleft dummy buffer_ntail vss nmos_slvt l=20n nfin=2
Nn_buffer_minus buffer_nright vctrl buffer_ntail vss nmos_slvt l=20n nfin=2
* 6 fins, 40 nm: unit I_ctl tail from the PMOS bias
Np_buffer_tail buffer_ptail pbias vdd vdd pmos_lvt l=40n nfin=6
* 2 fins slvt: covers vctrl up to 0.40 V
Np_buffer_plus buffer_pleft dummy buffer_ptail vdd pmos_slvt l=20n nfin=2
Np_buffer_minus buffer_pright vctrl buffer_ptail vdd pmos_slvt l=20n nfin=2

* Dummy buffer summing mirrors
* 2 fins slvt, 40 nm: low diode voltages keep the input pairs saturated at both ends of the window
Np_buffer_left buffer_nleft buffer_nleft vdd vdd pmos_slvt l=40n nfin=2
Np_buffer_right buffer_nright buffer_nright vdd vdd pmos_slvt l=40n nfin=2
* 2 fins, 40 nm: unit copy of the right NMOS-pair current
Np_buffer_cross buffer_pleft buffer_nright vdd vdd pmos_slvt l=40n nfin=2
* 2 fins, 40 nm: diode loads at half the tail current
Nn_buffer_left buffer_pleft buffer_pleft vss vss nmos_slvt l=40n nfin=2
Nn_buffer_right buffer_pright buffer_pright vss vss nmos_slvt l=40n nfin=2
* 2 fins, 40 nm: unit copy of the right PMOS-pair current
Nn_buffer_cross buffer_nleft buffer_pright vss vss nmos_slvt l=40n nfin=2

* Dummy buffer first-stage output
* 2 fins, 40 nm: unit ratio keeps both mirrors at their diode voltages
Np_buffer_mid buffer_mid buffer_nleft vdd vdd pmos_slvt l=40n nfin=2
Nn_buffer_mid buffer_mid buffer_pleft vss vss nmos_slvt l=40n nfin=2

* Dummy buffer output stage
* 36 fins, 40 nm: six times the PMOS bias, 60 uA against Icp of 37 uA
Np_buffer_load dummy pbias vdd vdd pmos_lvt l=40n nfin=36
* 24 fins, 40 nm: same current density as the diode loads, so the first stage sits balanced
Nn_buffer_drive dummy buffer_mid vss vss nmos_slvt l=40n nfin=24

* Replica amplifier input pairs
* 32 fins, 80 nm: unit I_ctl tail
Nn_amp_tail amp_ntail icp_ctl vss vss nmos_lvt l=80n nfin=32
* 2 fins slvt: same pair as the buffer
Nn_amp_plus amp_nleft replica amp_ntail vss nmos_slvt l=20n nfin=2
Nn_amp_minus amp_nright vctrl amp_ntail vss nmos_slvt l=20n nfin=2
* 6 fins, 40 nm: unit I_ctl tail from the PMOS bias
Np_amp_tail amp_ptail pbias vdd vdd pmos_lvt l=40n nfin=6
* 2 fins slvt: same pair as the buffer
Np_amp_plus amp_pleft replica amp_ptail vdd pmos_slvt l=20n nfin=2
Np_amp_minus amp_pright vctrl amp_ptail vdd pmos_slvt l=20n nfin=2

* Replica amplifier summing mirrors
* 2 fins, 40 nm: as in the buffer
Np_amp_left amp_nleft amp_nleft vdd vdd pmos_slvt l=40n nfin=2
Np_amp_right amp_nright amp_nright vdd vdd pmos_slvt l=40n nfin=2
Np_amp_cross amp_pleft amp_nright vdd vdd pmos_slvt l=40n nfin=2
Nn_amp_left amp_pleft amp_pleft vss vss nmos_slvt l=40n nfin=2
Nn_amp_right amp_pright amp_pright vss vss nmos_slvt l=40n nfin=2
Nn_amp_cross amp_nleft amp_pright vss vss nmos_slvt l=40n nfin=2

* Replica amplifier output
* 2 fins: unit ratio, the output only moves a gate
Np_amp_out pset amp_nleft vdd vdd pmos_slvt l=40n nfin=2
Nn_amp_out pset amp_pleft vss vss nmos_slvt l=40n nfin=2

* Loop compensation
* Make the up-source gate the dominant pole of the replica loop. Return it to vdd so supply steps leave the source current alone.
Cset pset vdd {1p*cspread}
Cmiller buffer_mid dummy {0.2p*cspread}
Cdummy dummy vss {0.5p*cspread}

* Preset gate drives
* 1 fin each: inverters drive one pass gate
Np_lo_inv lo_b vc_lo vdd vdd pmos_lvt l=20n nfin=1
Nn_lo_inv lo_b vc_lo vss vss nmos_lvt l=20n nfin=1
Np_mid_inv mid_b vc_mid vdd vdd pmos_lvt l=20n nfin=1
Nn_mid_inv mid_b vc_mid vss vss nmos_lvt l=20n nfin=1
Np_hi_inv hi_b vc_hi vdd vdd pmos_lvt l=20n nfin=1
Nn_hi_inv hi_b vc_hi vss vss nmos_lvt l=20n nfin=1

* Preset pass gates
* 2 fins rvt: settles 10.5 pF in well under a microsecond, rvt keeps hold leakage low
Nn_lo_pass vctrl vc_lo vlo vss nmos_rvt l=20n nfin=2
Np_lo_pass vctrl lo_b vlo vdd pmos_rvt l=20n nfin=2
Nn_mid_pass vctrl vc_mid vref vss nmos_rvt l=20n nfin=2
Np_mid_pass vctrl mid_b vref vdd pmos_rvt l=20n nfin=2
Nn_hi_pass vctrl vc_hi vhi vss nmos_rvt l=20n nfin=2
Np_hi_pass vctrl hi_b vhi vdd pmos_rvt l=20n nfin=2

* Wire loads
Cw1 pbias vss {cwire}
Cw2 sink vss {cwire}
Cw3 feed vss {cwire}
Cw4 pset vss {cwire}
Cw5 dummy vss {cwire}
Cw6 replica_feed vss {cwire}
Cw7 replica vss {cwire}
Cw8 replica_sink vss {cwire}
Cw9 enb vss {cwire}
Cw10 up_gate vss {cwire}
Cw11 upb_gate vss {cwire}
Cw12 dn_gate vss {cwire}
Cw13 dnb_gate vss {cwire}
Cw14 buffer_ntail vss {cwire}
Cw15 buffer_ptail vss {cwire}
Cw16 buffer_nleft vss {cwire}
Cw17 buffer_nright vss {cwire}
Cw18 buffer_pleft vss {cwire}
Cw19 buffer_pright vss {cwire}
Cw20 amp_ntail vss {cwire}
Cw21 amp_ptail vss {cwire}
Cw22 amp_nleft vss {cwire}
Cw23 amp_nright vss {cwire}
Cw24 amp_pleft vss {cwire}
Cw25 amp_pright vss {cwire}
Cw26 lo_b vss {cwire}
Cw27 mid_b vss {cwire}
Cw28 hi_b vss {cwire}
Cw29 buffer_mid vss {cwire}
Cw30 sink_bias vss {cwire}
Cw31 source_bias vss {cwire}
Cw32 up_turn vss {cwire}
Cw33 upb_turn vss {cwire}
Cw34 dn_turn vss {cwire}
Cw35 dnb_turn vss {cwire}
Cw36 up_drive vss {cwire}
Cw37 upb_drive vss {cwire}
Cw38 dn_drive vss {cwire}
Cw39 dnb_drive vss {cwire}
Cw40 ref_drain vss {cwire}
.ends vq_pump
