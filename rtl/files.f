rtl/todlc_logic_pkg.sv
rtl/todlc_sync.sv
rtl/todlc_reset_sync.sv
rtl/todlc_delay.sv
rtl/todlc_div_counter.sv
rtl/todlc_phase_window.sv
rtl/todlc_band_search.sv
rtl/todlc_lock_detector.sv
rtl/todlc_sequencer.sv
rtl/todlc_registers.sv
rtl/todlc_logic.sv
