* Loop filter impedance
*
* vq_lpf fed by a test current at a low frequency and two high ones. To run it by
* hand, cd to a model bench run folder (it holds header.spice, cells.spice and
* params.spice) and type, with SPICE_USERINIT_DIR set to the spice folder that signoff
* writes beside the run folders,
*   ngspice -b <project>/benches/model_filter.sp
.include header.spice
.include cells.spice
.include params.spice

Xlpf filter 0 vq_lpf
Ifilter 0 filter dc 0 ac 1
* defines the operating point only
Rdefine filter 0 1e12

.control
ac lin 3 1e4 1e8
let impedance_real = real(v(filter))
let impedance_imag = imag(v(filter))
wrdata filter.txt impedance_real impedance_imag
.endc
.end
