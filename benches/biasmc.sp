biasmc: bias block over fixed mismatch seeds
* Run by hand from a run folder of the biasmc bench, which holds header.spice, cells.spice and
* the params.spice that benches/biasmc.tcl writes (the seeded copies vq_bias_seed1 to vq_bias_seed20):
*   ngspice -b /path/to/benches/biasmc.sp
.include header.spice
.include cells.spice
.include params.spice

* loads as the consumers present them
.subckt consumers pump_load ring_load
Npump pump_load pump_load 0 0 nmos_rvt l=80n nfin=64
Nring ring_load ring_load 0 0 nmos_lvt l=40n nfin=8
Cw1 pump_load 0 {cwire}
Cw2 ring_load 0 {cwire}
.ends consumers

Vdd vdd 0 {vdd}

* nominal bias, then one copy per seed
X0 vdd 0 vdd pump0 ring0 vref0 vlo0 vhi0 vq_bias
Xload0 pumpload0 ringload0 consumers
Vpump0 pump0 pumpload0 0
Vring0 ring0 ringload0 0
X1 vdd 0 vdd pump1 ring1 vref1 vlo1 vhi1 vq_bias_seed1
Xload1 pumpload1 ringload1 consumers
Vpump1 pump1 pumpload1 0
Vring1 ring1 ringload1 0
X2 vdd 0 vdd pump2 ring2 vref2 vlo2 vhi2 vq_bias_seed2
Xload2 pumpload2 ringload2 consumers
Vpump2 pump2 pumpload2 0
Vring2 ring2 ringload2 0
X3 vdd 0 vdd pump3 ring3 vref3 vlo3 vhi3 vq_bias_seed3
Xload3 pumpload3 ringload3 consumers
Vpump3 pump3 pumpload3 0
Vring3 ring3 ringload3 0
X4 vdd 0 vdd pump4 ring4 vref4 vlo4 vhi4 vq_bias_seed4
Xload4 pumpload4 ringload4 consumers
Vpump4 pump4 pumpload4 0
Vring4 ring4 ringload4 0
X5 vdd 0 vdd pump5 ring5 vref5 vlo5 vhi5 vq_bias_seed5
Xload5 pumpload5 ringload5 consumers
Vpump5 pump5 pumpload5 0
Vring5 ring5 ringload5 0
X6 vdd 0 vdd pump6 ring6 vref6 vlo6 vhi6 vq_bias_seed6
Xload6 pumpload6 ringload6 consumers
Vpump6 pump6 pumpload6 0
Vring6 ring6 ringload6 0
X7 vdd 0 vdd pump7 ring7 vref7 vlo7 vhi7 vq_bias_seed7
Xload7 pumpload7 ringload7 consumers
Vpump7 pump7 pumpload7 0
Vring7 ring7 ringload7 0
X8 vdd 0 vdd pump8 ring8 vref8 vlo8 vhi8 vq_bias_seed8
Xload8 pumpload8 ringload8 consumers
Vpump8 pump8 pumpload8 0
Vring8 ring8 ringload8 0
X9 vdd 0 vdd pump9 ring9 vref9 vlo9 vhi9 vq_bias_seed9
Xload9 pumpload9 ringload9 consumers
Vpump9 pump9 pumpload9 0
Vring9 ring9 ringload9 0
X10 vdd 0 vdd pump10 ring10 vref10 vlo10 vhi10 vq_bias_seed10
Xload10 pumpload10 ringload10 consumers
Vpump10 pump10 pumpload10 0
Vring10 ring10 ringload10 0
X11 vdd 0 vdd pump11 ring11 vref11 vlo11 vhi11 vq_bias_seed11
Xload11 pumpload11 ringload11 consumers
Vpump11 pump11 pumpload11 0
Vring11 ring11 ringload11 0
X12 vdd 0 vdd pump12 ring12 vref12 vlo12 vhi12 vq_bias_seed12
Xload12 pumpload12 ringload12 consumers
Vpump12 pump12 pumpload12 0
Vring12 ring12 ringload12 0
X13 vdd 0 vdd pump13 ring13 vref13 vlo13 vhi13 vq_bias_seed13
Xload13 pumpload13 ringload13 consumers
Vpump13 pump13 pumpload13 0
Vring13 ring13 ringload13 0
X14 vdd 0 vdd pump14 ring14 vref14 vlo14 vhi14 vq_bias_seed14
Xload14 pumpload14 ringload14 consumers
Vpump14 pump14 pumpload14 0
Vring14 ring14 ringload14 0
X15 vdd 0 vdd pump15 ring15 vref15 vlo15 vhi15 vq_bias_seed15
Xload15 pumpload15 ringload15 consumers
Vpump15 pump15 pumpload15 0
Vring15 ring15 ringload15 0
X16 vdd 0 vdd pump16 ring16 vref16 vlo16 vhi16 vq_bias_seed16
Xload16 pumpload16 ringload16 consumers
Vpump16 pump16 pumpload16 0
Vring16 ring16 ringload16 0
X17 vdd 0 vdd pump17 ring17 vref17 vlo17 vhi17 vq_bias_seed17
Xload17 pumpload17 ringload17 consumers
Vpump17 pump17 pumpload17 0
Vring17 ring17 ringload17 0
X18 vdd 0 vdd pump18 ring18 vref18 vlo18 vhi18 vq_bias_seed18
Xload18 pumpload18 ringload18 consumers
Vpump18 pump18 pumpload18 0
Vring18 ring18 ringload18 0
X19 vdd 0 vdd pump19 ring19 vref19 vlo19 vhi19 vq_bias_seed19
Xload19 pumpload19 ringload19 consumers
Vpump19 pump19 pumpload19 0
Vring19 ring19 ringload19 0
X20 vdd 0 vdd pump20 ring20 vref20 vlo20 vhi20 vq_bias_seed20
Xload20 pumpload20 ringload20 consumers
Vpump20 pump20 pumpload20 0
Vring20 ring20 ringload20 0

.control
op
foreach case 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
  let pump = i(vpump$case) * 1e6
  let ring = i(vring$case) * 1e6
  let vref = v(vref$case) * 1e3
  let vlo = v(vlo$case) * 1e3
  let vhi = v(vhi$case) * 1e3
  echo pump_ua_$case = $&pump
  echo ring_ua_$case = $&ring
  echo vref_mv_$case = $&vref
  echo vlo_mv_$case = $&vlo
  echo vhi_mv_$case = $&vhi
end
.endc
.end
