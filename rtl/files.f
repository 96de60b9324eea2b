// ============================================================
// files.f: the logic's sources in compile order
// ============================================================
sync2.sv
sync_word.sv
reset_sync.sv
clock_gate.sv
prbs_gen.sv
prbs_chk.sv
gb16to8.sv
gb8to16.sv
rx_meter.sv
idle.sv
regs.sv
less_than.sv
seq.sv
lane_logic.sv
