* Buffer coupling corner: one buffer at its self-biased point, inputs at the ring's mean level
*
* params.spice holds the buffer copy vq_cml2cmos_ck0, the clock load on ck0 and
* buffer_level, the ring's mean level. To run it by hand, put header.spice and
* cells.spice of a buffer run folder beside params.spice (or buffer_input.params.spice,
* renamed), change to that folder and run, with SPICE_USERINIT_DIR set to the spice
* folder that signoff writes beside the run folders:
*   ngspice -b <project>/benches/buffer_input.sp
.include header.spice
.include cells.spice
.include params.spice

Vdd vdd 0 {vdd}
Vload vload 0 {vdd}

* differential drive of 1 V at the ring's mean level
Vinp inp 0 dc {buffer_level} ac 0.5
Vinn inn 0 dc {buffer_level} ac 0.5 180
Xck0 vdd 0 vdd inp inn ck0 vq_cml2cmos_ck0
Cw1 ck0 0 {cwire}

.control
ac dec 50 1e7 1e11

* coupling gain to ap and an
let coupling = mag(v(xck0.ap) - v(xck0.an))
meas ac coupling_high find coupling at=3.75e9
let relative = coupling / coupling_high
meas ac corner_hz when relative=0.7071 cross=1
.endc
.end
