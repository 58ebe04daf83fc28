* Ring noise: device noise of stage 1 at points of the running cycle
*
* Bias, ring and the eight buffers as in vq_pll, with every ring node held by a
* source at its level at one point of the cycle. The noise currents into o1p and
* o1n are read through 0.5 Ohm transresistances as their differential and common
* halves. params.spice holds the band and control sources and the levels
* (level_o1p ... level_o4n, one entry a point). To run it by hand, put
* header.spice and cells.spice of a ringnoise run folder beside params.spice,
* change to that folder and run, with SPICE_USERINIT_DIR set to the spice folder
* that signoff writes beside the run folders:
*   ngspice -b <project>/benches/ring_noise.sp
.include header.spice
.include cells.spice
.include params.spice

Vdd vdd 0 {vdd}
Vbias bias_en 0 {vdd}
Ven en 0 {vdd}

* bias, with the fold's input diode on the pump reference
Xbias vdd 0 bias_en iref_pump iref_ring vref vlo vhi vq_bias
Nfold iref_pump iref_pump 0 0 nmos_lvt l=80n nfin=16

* ring and buffers
Xring vdd 0 vctrl iref_ring en b0 b1 b2 b3 b4 o1p o1n o2p o2n o3p o3n o4p o4n vq_ring
Xck0 vdd 0 en o1p o1n ck0 vq_cml2cmos
Xck180 vdd 0 en o1n o1p ck180 vq_cml2cmos
Xck90 vdd 0 en o3p o3n ck90 vq_cml2cmos
Xck270 vdd 0 en o3n o3p ck270 vq_cml2cmos
Xckd vdd 0 en o2p o2n ckd vq_cml2cmos
Xdummy2 vdd 0 en o2n o2p dummy2 vq_cml2cmos
Xdummy4p vdd 0 en o4p o4n dummy4p vq_cml2cmos
Xdummy4n vdd 0 en o4n o4p dummy4n vq_cml2cmos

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

* wire load
Cw1 iref_pump 0 {cwire}
Cw2 iref_ring 0 {cwire}
Cw4 vref 0 {cwire}
Cw5 vlo 0 {cwire}
Cw6 vhi 0 {cwire}
Cw7 vctrl 0 {cwire}
Cw8 ckd 0 {cwire}
Cw9 dummy2 0 {cwire}
Cw10 dummy4p 0 {cwire}
Cw11 dummy4n 0 {cwire}
Cw12 en 0 {cwire}

.control
set filetype=ascii
set appendwrite
let index = 0
while index < length(level_o1p)
  foreach node o1p o1n o2p o2n o3p o3n o4p o4n
    let levels = level_$node
    let value = levels[index]
    alter V$node dc = $&value
  end
  noise v(differential) Vinput lin 2 $noise_low $noise_high 1
  setplot previous
  write $noise_raw
  setplot const
  noise v(common) Vinput lin 2 $noise_low $noise_high 1
  setplot previous
  write $noise_raw
  setplot const
  let index = index + 1
end
.endc
.end
