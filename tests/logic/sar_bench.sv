// ---------------------------------------------------------------------------
// sar_bench.sv  Self-checking bench of cal_sar on the tank model
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module sar_bench;

    localparam real HALF_NS     = 1000.0 / 87.5 / 2.0;
    localparam real PERIOD_NS   = 2.0 * HALF_NS;
    localparam real RF_NS       = 1.0 / 1.4;
    localparam real TARGET_V    = 0.075;
    localparam real CAL_MAX_NS  = 300.0;
    localparam real TIMEOUT_NS  = 1200.0;
    localparam real HOLD_NS     = 200.0;

    // ---------------------------------------------------------------- circuit
    logic       clk   = 1'b0;
    logic       rst_n;
    logic       pol   = 1'b0;
    logic       rf_on = 1'b0;
    logic       strobe = 1'b0;
    logic       cmp;
    logic       valid;
    logic [3:0] code;
    logic       decide;
    logic       done;
    logic       at_limit;
    real        duty  = 0.50;
    real        vpa   = 1.0;
    real        pout_w;
    real        pdc_w;
    real        von_v;

    cal_sar dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .pol      (pol),
        .cmp      (cmp),
        .valid    (valid),
        .code     (code),
        .decide   (decide),
        .done     (done),
        .at_limit (at_limit)
    );

    flume_tank_model tank (
        .code   (code),
        .duty   (duty),
        .vpa    (vpa),
        .pout_w (pout_w),
        .pdc_w  (pdc_w),
        .von_v  (von_v)
    );

    strongarm_model #(.TARGET_V(TARGET_V)) comparator (
        .decide (decide),
        .strobe (strobe),
        .pol    (pol),
        .von_v  (von_v),
        .cmp    (cmp),
        .valid  (valid)
    );

    // A second copy of the model gives the expected code by sweeping the bank.
    logic [3:0] sweep_code = 4'd15;
    real        sweep_pout_w;
    real        sweep_pdc_w;
    real        sweep_von_v;

    flume_tank_model reference (
        .code   (sweep_code),
        .duty   (duty),
        .vpa    (vpa),
        .pout_w (sweep_pout_w),
        .pdc_w  (sweep_pdc_w),
        .von_v  (sweep_von_v)
    );

    // ---------------------------------------------------------------- sources
    always #(HALF_NS) clk = ~clk;

    // Only whole strobes are sent, one inside each on-time while RF runs.
    always begin
        #(0.10 * RF_NS) strobe = rf_on;
        #(0.20 * RF_NS) strobe = 1'b0;
        #(0.70 * RF_NS);
    end

    // ---------------------------------------------------------------- monitors
    realtime    release_time;
    realtime    done_time;
    logic [3:0] lowest_code;
    int         windows;
    int         limit_early;
    int         restarts;
    int         bad_steps;
    logic [3:0] last_code;
    realtime    first_window;

    // The code moves one down per clock, back up one to a kept code, or to
    // 1111 on a restart.
    always @(code) begin
        if (rst_n === 1'b1 && !$isunknown(code)) begin
            if (code < lowest_code)
                lowest_code = code;
            if (code == 4'd15 && !done)
                restarts++;
            else if (code != last_code - 4'd1 && code != last_code + 4'd1)
                bad_steps++;
        end
        last_code = code;
    end

    always @(posedge decide) begin
        if (windows == 0)
            first_window = $realtime;
        windows++;
    end

    always @(posedge at_limit)
        if (!done)
            limit_early++;

    always @(posedge done)
        done_time = $realtime;

    // ---------------------------------------------------------------- expected code
    // The crossing is the highest code whose Von meets the keep rule (at or
    // below the target at pol low, above it at pol high), the code that a
    // downward search keeps. When no code meets it the bank has no crossing
    // and the result is code 0, and when code 15 already meets it the result
    // is 15, both with at_limit high.
    real von_table [0:15];

    function automatic bit keeps(input real von, input logic polarity);
        return polarity ? (von > TARGET_V) : (von <= TARGET_V);
    endfunction

    task automatic expected_code(output logic [3:0] crossing);
        for (int index = 0; index < 16; index++) begin
            sweep_code = index[3:0];
            #0.001;
            von_table[index] = sweep_von_v;
        end
        crossing = 4'd0;
        for (int index = 15; index >= 0; index--)
            if (keeps(von_table[index], pol)) begin
                crossing = index[3:0];
                break;
            end
    endtask

    // ---------------------------------------------------------------- case records
    string corner;
    int    cases;
    int    failures;
    int    exact;
    real   calibration_max_ns;
    string problems;

    // Icarus returns an empty string from ?: on strings, so this is an if.
    function automatic void problem(input string text);
        if (problems == "")
            problems = text;
        else
            problems = {problems, ", ", text};
    endfunction

    function automatic void close_case(input string name, input logic [3:0] crossing);
        cases++;
        $display("case %s %s: crossing %0d, code %0d, done %b, at_limit %b, done at %0.1f ns",
                 corner, name, crossing, code, done, at_limit, done_time - release_time);
        if (problems != "") begin
            failures++;
            $display("FAIL %s %s: %s (crossing %0d, code %0d, done %b, at_limit %b)",
                     corner, name, problems, crossing, code, done, at_limit);
        end
    endfunction

    // ---------------------------------------------------------------- steps
    task automatic hold_reset(input real setting_duty, input logic setting_pol, input real setting_vpa,
                              input logic rf);
        rst_n = 1'b0;
        duty  = setting_duty;
        pol   = setting_pol;
        vpa   = setting_vpa;
        rf_on = rf;
        problems = "";
        #(3.3 * PERIOD_NS);
    endtask

    task automatic release_reset();
        lowest_code = 4'd15;
        windows     = 0;
        limit_early = 0;
        restarts    = 0;
        bad_steps   = 0;
        done_time   = 0;
        rst_n = 1'b1;
        release_time = $realtime;
    endtask

    task automatic wait_windows(input int count);
        fork : opening
            wait (windows >= count);
            #(TIMEOUT_NS);
        join_any
        disable opening;
        if (windows < count)
            problem($sformatf("only %0d decide windows opened", windows));
    endtask

    task automatic wait_decide_low();
        fork : closing
            wait (decide === 1'b0);
            #(PERIOD_NS);
        join_any
        disable closing;
        if (decide !== 1'b0)
            problem("decide stayed high");
    endtask

    task automatic wait_done(input real limit_ns);
        fork : waiting
            wait (done === 1'b1);
            #(limit_ns);
        join_any
        disable waiting;

        // code and done change on the same edge
        #0.1;
    endtask

    // Result, flags, time and the codes visited, then the code held for a while.
    task automatic check_result(input logic [3:0] crossing, input realtime start, input bit timed);
        int distance;
        if (done !== 1'b1) begin
            problem("never ended");
            return;
        end
        distance = (code > crossing) ? code - crossing : crossing - code;
        if (distance > 1)
            problem($sformatf("ended %0d codes from the crossing", distance));
        else if (distance == 0)
            exact++;
        if (at_limit !== (code == 4'd0 || code == 4'd15))
            problem("at_limit wrong for the result");
        if (limit_early > 0)
            problem("at_limit rose before done");
        if (bad_steps > 0)
            problem($sformatf("%0d steps other than one code", bad_steps));
        if (lowest_code + 1 < code)
            problem($sformatf("visited code %0d, more than one below the result", lowest_code));
        if (timed) begin
            if (done_time - start > CAL_MAX_NS)
                problem($sformatf("took %0.1f ns", done_time - start));
            if (done_time - start > calibration_max_ns)
                calibration_max_ns = done_time - start;
        end
        check_hold();
    endtask

    task automatic check_hold();
        logic [3:0] result;
        logic       limit;
        int         opened;
        result = code;
        limit  = at_limit;
        opened = windows;
        repeat (int'(HOLD_NS / 1.0)) begin
            #1.0;
            if (code !== result || done !== 1'b1 || at_limit !== limit) begin
                problem("result moved after done");
                return;
            end
        end
        if (windows > opened + 1)
            problem("decide kept opening after done");
        if (decide !== 1'b0)
            problem("decide high after done");
    endtask

    // ---------------------------------------------------------------- cases
    task automatic normal_case(input string name, input real setting_duty, input logic setting_pol,
                               input real setting_vpa);
        logic [3:0] crossing;
        hold_reset(setting_duty, setting_pol, setting_vpa, 1'b1);
        expected_code(crossing);
        #(0.37 * PERIOD_NS);
        release_reset();
        wait_done(TIMEOUT_NS);
        if (windows == 0)
            problem("no decide window");
        else if (first_window - release_time < 2.0 * PERIOD_NS)
            problem($sformatf("first window %0.1f ns after release, inside the synchroniser's two clocks",
                              first_window - release_time));
        check_result(crossing, release_time, 1'b1);
        close_case(name, crossing);
    endtask

    // No RF for 600 ns, so every decision lacks a strobe, then RF starts.
    task automatic rf_absent_case(input string name, input real setting_duty, input logic setting_pol,
                                  input real setting_vpa);
        logic [3:0] crossing;
        realtime    start;
        hold_reset(setting_duty, setting_pol, setting_vpa, 1'b0);
        expected_code(crossing);
        #(0.61 * PERIOD_NS);
        release_reset();
        repeat (600) begin
            #1.0;
            if (done !== 1'b0 || code !== 4'd15 || at_limit !== 1'b0) begin
                problem("moved without RF");
                break;
            end
        end
        if (windows < 20)
            problem($sformatf("only %0d decide windows without RF", windows));
        lowest_code = 4'd15;
        rf_on = 1'b1;
        start = $realtime;
        wait_done(TIMEOUT_NS);
        check_result(crossing, start, 1'b0);
        close_case(name, crossing);
    endtask

    // RF starts inside the second decide window, so that window has no whole
    // strobe or only some.
    task automatic rf_mid_case(input string name, input real setting_duty, input logic setting_pol,
                               input real setting_vpa);
        logic [3:0] crossing;
        hold_reset(setting_duty, setting_pol, setting_vpa, 1'b0);
        expected_code(crossing);
        #(0.13 * PERIOD_NS);
        release_reset();
        wait_windows(2);
        #(0.6 * HALF_NS) rf_on = 1'b1;
        wait_done(TIMEOUT_NS);
        check_result(crossing, release_time, 1'b0);
        close_case(name, crossing);
    endtask

    // RF drops for one decide window in the middle of the search. Below code
    // 13 the dropped window is the fourth, a decision in the downward steps,
    // else the second, still a probe of 1111.
    task automatic rf_dropout_case(input string name, input real setting_duty, input logic setting_pol,
                                   input real setting_vpa);
        logic [3:0] crossing;
        int         dropped;
        hold_reset(setting_duty, setting_pol, setting_vpa, 1'b1);
        expected_code(crossing);
        #(0.29 * PERIOD_NS);
        release_reset();
        dropped = (crossing < 4'd13) ? 4 : 2;
        wait_windows(dropped);
        rf_on = 1'b0;
        wait_decide_low();
        rf_on = 1'b1;
        restarts = 0;
        wait_done(TIMEOUT_NS);
        if (dropped == 4 && restarts == 0)
            problem("no restart after a decision without a strobe");
        check_result(crossing, release_time, 1'b0);
        close_case(name, crossing);
    endtask

    // Reset lands between clock edges after the second decide window opens.
    task automatic reset_mid_case(input string name, input real setting_duty, input logic setting_pol,
                                  input real setting_vpa);
        logic [3:0] crossing;
        hold_reset(setting_duty, setting_pol, setting_vpa, 1'b1);
        expected_code(crossing);
        #(0.51 * PERIOD_NS);
        release_reset();
        wait_windows(2);
        #(1.3 * PERIOD_NS) rst_n = 1'b0;
        #0.001;
        if (code !== 4'd15 || done !== 1'b0 || at_limit !== 1'b0 || decide !== 1'b0)
            problem("reset did not clear at once");
        #(2.2 * PERIOD_NS);
        release_reset();
        wait_done(TIMEOUT_NS);
        check_result(crossing, release_time, 1'b1);
        close_case(name, crossing);
    endtask

    // ---------------------------------------------------------------- run
    real   nominal_vpa;
    real   setting_duty [0:1] = '{0.50, 0.35};
    logic  setting_pol  [0:1] = '{1'b0, 1'b1};
    real   supply_scale [0:2] = '{0.95, 1.00, 1.05};
    string label;

    // A bench that hangs counts as not run.
    initial begin
        #100us;
        $fatal(1, "sar_bench: still running after 100 us");
    end

    initial begin
        #0 rst_n = 1'b0;
        if (!$value$plusargs("corner=%s", corner))
            $fatal(1, "sar_bench: no +corner=<name>");
        if (!$value$plusargs("vpa=%f", nominal_vpa))
            $fatal(1, "sar_bench: no +vpa=<volts>");
        cases = 0;
        failures = 0;
        exact = 0;
        calibration_max_ns = 0.0;

        for (int setting = 0; setting < 2; setting++) begin
            label = $sformatf("duty %0.2f pol %b", setting_duty[setting], setting_pol[setting]);

            // Von against code, for the record
            begin
                logic [3:0] crossing;
                hold_reset(setting_duty[setting], setting_pol[setting], nominal_vpa, 1'b0);
                expected_code(crossing);
                $write("%s %s: crossing %0d, von_mv", corner, label, crossing);
                for (int index = 0; index < 16; index++)
                    $write(" %0.0f", 1000.0 * von_table[index]);
                $write("\n");
            end

            foreach (supply_scale[scale])
                normal_case($sformatf("%s vpa %0.4f", label, supply_scale[scale] * nominal_vpa),
                            setting_duty[setting], setting_pol[setting], supply_scale[scale] * nominal_vpa);
            rf_absent_case({label, " no RF, then RF"}, setting_duty[setting], setting_pol[setting], nominal_vpa);
            rf_mid_case({label, " RF from the second window"}, setting_duty[setting], setting_pol[setting], nominal_vpa);
            rf_dropout_case({label, " RF dropout"}, setting_duty[setting], setting_pol[setting], nominal_vpa);
            reset_mid_case({label, " reset mid-search"}, setting_duty[setting], setting_pol[setting], nominal_vpa);
        end

        $display("cases = %0d", cases);
        $display("exact = %0d", exact);
        $display("calibration_max_ns = %0.1f", calibration_max_ns);
        $display("case_failures = %0d", failures);
        $finish;
    end

endmodule
