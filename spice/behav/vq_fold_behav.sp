* Behavioural folding circuit
.subckt vq_fold_behav vdd vss vctrl vref iref icp_ctl dip=0.5 width=0.1
Riref iref vss 30k
Bfold vdd icp_ctl i = 10.25u * (1 - (1 - dip)*exp(-((v(vctrl) - v(vref))/width)^2))
.ends vq_fold_behav
