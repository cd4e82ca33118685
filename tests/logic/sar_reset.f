rtl/cal_sar.sv
tests/logic/strongarm_model.sv
tests/logic/sar_reset.sv
