* Loop window: vlo, vref and vhi from the bias with its outputs loaded
*
* Nothing in it varies, so params.spice holds only its title. To run it by
* hand, put header.spice and cells.spice of a loop or spur run folder beside
* params.spice, change to that folder and run, with SPICE_USERINIT_DIR set to
* the spice folder that signoff writes beside the run folders:
*   ngspice -b <project>/benches/loop_references.sp
.include header.spice
.include cells.spice
.include params.spice
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Xbias vdd 0 en iref_pump iref_ring vref vlo vhi vq_bias
Nfold iref_pump iref_pump 0 0 nmos_lvt l=80n nfin=16
Nring iref_ring iref_ring 0 0 nmos_lvt l=40n nfin=8
.control
op
let window_low = v(vlo)
let window_middle = v(vref)
let window_high = v(vhi)
print window_low window_middle window_high
.endc
.end
