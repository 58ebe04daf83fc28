* Mismatch check: drain current of a kit device with and without delvtrand
*
* Nothing in it varies, so params.spice holds only its title. To run it by
* hand, put header.spice and cells.spice of a biasmc, standby or quad run
* folder beside params.spice, change to that folder and run, with
* SPICE_USERINIT_DIR set to the spice folder that signoff writes beside the
* run folders:
*   ngspice -b <project>/benches/mismatch_check.sp
.include header.spice
.include cells.spice
.include params.spice
Vdrain drain 0 {vdd}
Vgate gate 0 0.4
Nplain drain gate 0 0 nmos_lvt l=20n nfin=1
Nshifted drain gate 0 0 nmos_lvt l=20n nfin=1 delvtrand=0.02
.control
op
let ratio = @nshifted[ids] / @nplain[ids]
echo current_ratio = $&ratio
.endc
.end
