* Behavioural charge pump, Icp four times the control current
.subckt vq_pump_behav vdd vss up upb dn dnb en icp_ctl vc_lo vc_mid vc_hi vlo vref vhi vctrl
Vsense icp_ctl control 0
Rcontrol control vss 30k
Bsource vss vctrl i = 4*i(Vsense) * (v(en) > 0.35) * 0.5*(1 + tanh((v(up) - 0.35)/0.03))
Bsink vctrl vss i = 4*i(Vsense) * (v(en) > 0.35) * 0.5*(1 + tanh((v(dn) - 0.35)/0.03))
.ends vq_pump_behav
