* Fold: three bias and fold pairs swept over vctrl
*
* The first pair takes the bias's own vref, the others a source 50 mV below and
* above it. params.spice holds the sweep (fold_first, fold_stop, fold_step) and
* the curve file (fold_curve). To run it by hand, put header.spice and
* cells.spice of a fold run folder beside params.spice, change to that folder
* and run, with SPICE_USERINIT_DIR set to the spice folder that signoff writes
* beside the run folders:
*   ngspice -b <project>/benches/fold_sweep.sp
.include header.spice
.include cells.spice
.include params.spice
Vdd vdd 0 {vdd}
Vctrl vctrl 0 0.35
* trim held at k = 3, the untrimmed current
Vt0 t0 0 {vdd}
Vt1 t1 0 {vdd}
Vt2 t2 0 0

* one bias and fold for each vref
Xbias1 vdd 0 vdd iref1 ring1 vref1 vlo1 vhi1 vq_bias
Nring1 ring1 ring1 0 0 nmos_lvt l=40n nfin=8
Xfold1 vddfold1 0 vctrl vref1 iref1 t0 t1 t2 out1 vq_fold
Vfold1 vddfold1 0 {vdd}
Vout1 out1 load1 0
Nload1 load1 load1 0 0 nmos_lvt l=40n nfin=3
Xbias2 vdd 0 vdd iref2 ring2 vref2 vlo2 vhi2 vq_bias
Nring2 ring2 ring2 0 0 nmos_lvt l=40n nfin=8
Xfold2 vddfold2 0 vctrl vmoved2 iref2 t0 t1 t2 out2 vq_fold
Vfold2 vddfold2 0 {vdd}
Vout2 out2 load2 0
Nload2 load2 load2 0 0 nmos_lvt l=40n nfin=3
Xbias3 vdd 0 vdd iref3 ring3 vref3 vlo3 vhi3 vq_bias
Nring3 ring3 ring3 0 0 nmos_lvt l=40n nfin=8
Xfold3 vddfold3 0 vctrl vmoved3 iref3 t0 t1 t2 out3 vq_fold
Vfold3 vddfold3 0 {vdd}
Vout3 out3 load3 0
Nload3 load3 load3 0 0 nmos_lvt l=40n nfin=3
* vref moved 50 mV down and up
Vmoved2 vmoved2 0 {vdd/2-0.05}
Vmoved3 vmoved3 0 {vdd/2+0.05}

* tail voltages, saturation voltages and steered shares
.control
save all @n.xfold1.ntailn[vdssat] @n.xfold1.ntailn[ids] @n.xfold1.nupperref[ids] @n.xfold1.ntailp[vdssat] @n.xfold1.ntailp[ids] @n.xfold1.nlower[ids] @n.xfold2.ntailn[vdssat] @n.xfold2.ntailn[ids] @n.xfold2.nupperref[ids] @n.xfold2.ntailp[vdssat] @n.xfold2.ntailp[ids] @n.xfold2.nlower[ids] @n.xfold3.ntailn[vdssat] @n.xfold3.ntailn[ids] @n.xfold3.nupperref[ids] @n.xfold3.ntailp[vdssat] @n.xfold3.ntailp[ids] @n.xfold3.nlower[ids]
dc vctrl $fold_first $fold_stop $fold_step
let fold_power = -i(vfold1)*v(vddfold1)
set wr_singlescale
set wr_vecnames
wrdata $fold_curve v(vref1) fold_power i(vout1) v(xfold1.tailn) @n.xfold1.ntailn[vdssat] @n.xfold1.nupperref[ids]/@n.xfold1.ntailn[ids] v(vddfold1)-v(xfold1.tailp) abs(@n.xfold1.ntailp[vdssat]) @n.xfold1.nlower[ids]/@n.xfold1.ntailp[ids] i(vout2) v(xfold2.tailn) @n.xfold2.ntailn[vdssat] @n.xfold2.nupperref[ids]/@n.xfold2.ntailn[ids] v(vddfold2)-v(xfold2.tailp) abs(@n.xfold2.ntailp[vdssat]) @n.xfold2.nlower[ids]/@n.xfold2.ntailp[ids] i(vout3) v(xfold3.tailn) @n.xfold3.ntailn[vdssat] @n.xfold3.nupperref[ids]/@n.xfold3.ntailn[ids] v(vddfold3)-v(xfold3.tailp) abs(@n.xfold3.ntailp[vdssat]) @n.xfold3.nlower[ids]/@n.xfold3.ntailp[ids]
.endc
.end
