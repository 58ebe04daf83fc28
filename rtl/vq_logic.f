rtl/gen/vq_reg_pkg.sv
rtl/gen/vq_regs_csr_pkg.sv
rtl/vq_sync.sv
rtl/vq_reset_sync.sv
rtl/vq_fb_counter.sv
rtl/vq_ref_watchdog.sv
rtl/vq_meter.sv
rtl/vq_sequencer.sv
rtl/gen/vq_regs_csr.sv
rtl/vq_regs.sv
rtl/vq_logic.sv
