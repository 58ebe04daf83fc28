* Behavioural folding circuit
.subckt vq_fold_behav vdd vss vctrl vref iref t0 t1 t2 icp_ctl dip=0.5 width=0.1
Riref iref vss 30k
Bfold vdd icp_ctl i = 10.25u * (5 + (v(t0) > v(vdd)/2) + 2*(v(t1) > v(vdd)/2) + 4*(v(t2) > v(vdd)/2))/8 * (1 - (1 - dip)*exp(-((v(vctrl) - v(vref))/width)^2))
.ends vq_fold_behav
