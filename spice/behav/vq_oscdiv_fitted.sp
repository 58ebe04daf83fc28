* Fitted oscillator and divider
.subckt vq_oscdiv_fitted vdd vss vctrl rst_n fb v0=0.2 v1=0.275 v2=0.35 v3=0.425 v4=0.5
+ f0=2.8e9 f1=2.9e9 f2=3e9 f3=3.1e9 f4=3.2e9 ratio=12 latency=15

* count clock cycles from the divider's reset request
Bcount vss count i = (v(rst_n) > 0.35) * pwl(v(vctrl), v0, f0, v1, f1, v2, f2, v3, f3, v4, f4)
Ccount count vss 1
Rcount count vss 1e12

* divided clock, first rising edge latency cycles after the request
Bedge sharp vss v = (v(count) > latency - ratio/2) * v(vdd) * 0.5 * (1 + tanh(40 * sin(2*pi*(v(count) - latency)/ratio)))
Rout sharp fb 1k
Cout fb vss 2f
.ends vq_oscdiv_fitted
