* Loop pump: current into the control node with the fold on the pump reference
*
* The switches start on up and the control block flips them to down at each
* control voltage. params.spice holds three sections: the control source
* (control), the trim pins (trim) and the control block that steps the control
* voltage (run). To run it by hand, put header.spice and cells.spice of a loop
* or spur run folder beside params.spice (or a run's own copy, such as
* pump_fold.params.spice, renamed), change to that folder and run, with
* SPICE_USERINIT_DIR set to the spice folder that signoff writes beside the run
* folders:
*   ngspice -b <project>/benches/loop_pump.sp
*
* Each section comes in where its devices stand, because the order of the
* devices sets the solver's matrix order and with it the low digits of every
* result.
.include header.spice
.include cells.spice
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Voff off 0 0
Vup up 0 {vdd}
Vupb upb 0 0
Vdn dn 0 0
Vdnb dnb 0 {vdd}
.lib params.spice control
Xbias vdd 0 en iref_pump iref_ring vref vlo vhi vq_bias
.lib params.spice trim
Xfold vdd 0 vctrl vref iref_pump t0 t1 t2 icp_ctl vq_fold
Xpump vdd 0 up upb dn dnb en icp_ctl off off off vlo vref vhi vctrl vq_pump
Nring iref_ring iref_ring 0 0 nmos_lvt l=40n nfin=8
.lib params.spice run
.end
