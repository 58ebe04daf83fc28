* Behavioural banded ring
.subckt vq_ring_behav vdd vss vctrl iref en b0 b1 b2 b3 b4 o1p o1n o2p o2n o3p o3n o4p o4n
+ unit=0.17e9 tune=0.2 vmid=0.35 vwidth=0.1 swing=0.3

* band code and frequency
Bcode code vss v = (v(b0) > 0.35) + 2*(v(b1) > 0.35) + 4*(v(b2) > 0.35) + 8*(v(b3) > 0.35) + 16*(v(b4) > 0.35)
Bfreq vss phase i = (time > 0) * (v(en) > 0.35) * v(code) * unit * (1 + tune*0.5*(1 + tanh((v(vctrl) - vmid)/vwidth)))
Cphase phase vss 1
Rphase phase vss 1e12

* stage outputs, 45 degrees apart
Bo1p o1p vss v = v(vdd) - swing/2 + swing/2*tanh(4*sin(2*pi*v(phase)))
Bo1n o1n vss v = v(vdd) - swing/2 - swing/2*tanh(4*sin(2*pi*v(phase)))
Bo2p o2p vss v = v(vdd) - swing/2 + swing/2*tanh(4*sin(2*pi*(v(phase) - 0.125)))
Bo2n o2n vss v = v(vdd) - swing/2 - swing/2*tanh(4*sin(2*pi*(v(phase) - 0.125)))
Bo3p o3p vss v = v(vdd) - swing/2 + swing/2*tanh(4*sin(2*pi*(v(phase) - 0.25)))
Bo3n o3n vss v = v(vdd) - swing/2 - swing/2*tanh(4*sin(2*pi*(v(phase) - 0.25)))
Bo4p o4p vss v = v(vdd) - swing/2 + swing/2*tanh(4*sin(2*pi*(v(phase) - 0.375)))
Bo4n o4n vss v = v(vdd) - swing/2 - swing/2*tanh(4*sin(2*pi*(v(phase) - 0.375)))
Riref iref vss 20k
.ends vq_ring_behav
