* Behavioural bias
.subckt vq_bias_behav vdd vss en iref_pump iref_ring vref vlo vhi
Bpump vdd iref_pump i = 10u * (v(en) > 0.35)
Bring vdd iref_ring i = 20u * (v(en) > 0.35)
Bvref vref vss v = v(vdd)/2
Bvlo vlo vss v = 0.2
Bvhi vhi vss v = v(vdd) - 0.2
.ends vq_bias_behav
