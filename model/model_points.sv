// ---------------------------------------------------------------------------
// model_points.sv  Testbench that runs the model over listed points
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module model_points;

    logic [3:0] code;
    real        duty;
    real        vpa;
    real        pout_w;
    real        pdc_w;
    real        von_v;

    flume_tank_model dut (
        .code   (code),
        .duty   (duty),
        .vpa    (vpa),
        .pout_w (pout_w),
        .pdc_w  (pdc_w),
        .von_v  (von_v)
    );

    // Each line of +points holds code, duty and vpa, and optionally the load
    // resistance and excess reactance.
    initial begin : run_points
        string path;
        string line;
        int    file;
        int    fields;
        int    number;
        int    code_value;
        real   duty_value;
        real   vpa_value;
        real   resistance;
        real   reactance;

        if (!$value$plusargs("points=%s", path))
            $fatal(1, "model_points: no +points=<file>");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "model_points: cannot open %s", path);
        number = 0;
        #1;

        while ($fgets(line, file)) begin
            number++;
            fields = $sscanf(line, "%d %f %f %f %f", code_value, duty_value, vpa_value, resistance, reactance);
            if (fields <= 0)
                continue;
            if (fields != 3 && fields != 5)
                $fatal(1, "model_points: %s line %0d holds %0d numbers, not 3 or 5", path, number, fields);
            if (code_value < 0 || code_value > 15)
                $fatal(1, "model_points: %s line %0d has code %0d", path, number, code_value);
            if (fields == 5)
                dut.set_load(resistance, reactance);
            code = code_value;
            duty = duty_value;
            vpa  = vpa_value;
            #1;
            $display("point %0d %.6f %.6f %.6g %.6g %.9g %.9g %.9g", code, duty, vpa,
                     dut.rload_ohm, dut.xexcess_ohm, pout_w, pdc_w, von_v);
        end
        $fclose(file);
        $finish;
    end

endmodule
