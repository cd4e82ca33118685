rtl/cal_sar.sv
model/flume_tank_model.sv
tests/logic/strongarm_model.sv
tests/logic/sar_bench.sv
