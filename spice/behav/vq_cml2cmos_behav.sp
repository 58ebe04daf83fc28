* Behavioural CML-to-CMOS buffer
.subckt vq_cml2cmos_behav vdd vss en inp inn out
Bedge sharp vss v = v(vdd)*0.5*(1 + tanh((v(inp) - v(inn))/0.02))
Rout sharp out 1k
Cout out vss 5f
.ends vq_cml2cmos_behav
