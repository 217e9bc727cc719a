rtl/rx_reset_sync.sv
rtl/rx_word.sv
rtl/rx_votes.sv
rtl/rx_prbs7.sv
rtl/rx_regs.sv
rtl/rx_train.sv
rtl/rx_logic.sv
