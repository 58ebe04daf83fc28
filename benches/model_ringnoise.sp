* Ring device noise at bias points of its cycle
*
* Bias and ring as wired in vq_pll with the buffer input stages, every ring node held
* by a source at the levels of one point of the cycle, in turn. The common and
* differential halves of the noise currents into o1p and o1n are read through 0.5 Ohm
* transresistances. To run it by hand, cd to a model bench run folder (it holds
* header.spice, cells.spice and params.spice) and type, with SPICE_USERINIT_DIR set to the spice folder that signoff
* writes beside the run folders,
*   ngspice -b <project>/benches/model_ringnoise.sp
.include header.spice
.include cells.spice
.include params.spice

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Xbias vdd 0 vdd iref_pump iref_ring vref vlo vhi vq_bias
Nfold iref_pump iref_pump 0 0 nmos_lvt l=80n nfin=16
Xring vdd 0 vctrl iref_ring en b0 b1 b2 b3 b4 o1p o1n o2p o2n o3p o3n o4p o4n vq_ring
Xck0 vdd 0 en o1p o1n ck0 vq_cml2cmos_input
Xck180 vdd 0 en o1n o1p ck180 vq_cml2cmos_input
Xck90 vdd 0 en o3p o3n ck90 vq_cml2cmos_input
Xck270 vdd 0 en o3n o3p ck270 vq_cml2cmos_input
Xckd vdd 0 en o2p o2n ckd vq_cml2cmos_input
Xdummy2 vdd 0 en o2n o2p dummy2 vq_cml2cmos_input
Xdummy4p vdd 0 en o4p o4n dummy4p vq_cml2cmos_input
Xdummy4n vdd 0 en o4n o4p dummy4n vq_cml2cmos_input

* ring nodes held at one point of the cycle
Vo1p o1p 0 0.5
Vo1n o1n 0 0.5
Vo2p o2p 0 0.5
Vo2n o2n 0 0.5
Vo3p o3p 0 0.5
Vo3n o3n 0 0.5
Vo4p o4p 0 0.5
Vo4n o4n 0 0.5
Hcommon_p common_half 0 Vo1p 0.5
Hcommon_n common common_half Vo1n 0.5
Hdifferential_p differential_half 0 Vo1p 0.5
Hdifferential_n differential differential_half Vo1n -0.5

* noise analyses need an input source with an ac value; this one drives nothing else
Vinput quiet 0 dc 0 ac 1
Rquiet quiet 0 1 noisy=0

.control
set appendwrite
let index = 0
while index < length(level_o1p)
  foreach node o1p o1n o2p o2n o3p o3n o4p o4n
    let levels = level_$node
    let value = levels[index]
    alter V$node dc = $&value
  end
  noise v(common) Vinput dec $decade $fmin $fmax
  setplot previous
  wrdata ringnoise_common.txt onoise_spectrum
  setplot const
  noise v(differential) Vinput dec $decade $fmin $fmax
  setplot previous
  wrdata ringnoise_differential.txt onoise_spectrum
  setplot const
  let index = index + 1
end
.endc
.end
