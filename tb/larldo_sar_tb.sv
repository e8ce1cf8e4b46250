// ============================================================================
// larldo_sar_tb.sv  -  SAR around the real-number model, self-checking
// ============================================================================

`timescale 1ns/1ps

module larldo_sar_tb;

    // ------------------------------------------------------------------------
    // Bench clock and phase boundaries, in rising edges after en
    // ------------------------------------------------------------------------
    localparam real PERIOD_NS     = 500.0;
    localparam real MODEL_STEP_NS = 2.0;

    localparam int SETTLE_EDGE   = 3;
    localparam int FIRST_DECIDED = 9;
    localparam int LAST_DECIDED  = 17;
    localparam int SOFT_EDGE     = 17;
    localparam int RUN_EDGE      = 25;
    localparam int LAST_CHECKED  = 40;

    localparam int SWEEP_POINTS = 61;

    logic       clk = 1'b0;
    logic       en;
    logic       cmp;
    logic [4:0] trim;
    logic       cal;
    logic       soft_start;
    logic       strobe;
    logic       ready;
    real        vref   = 0.0;
    real        iload  = 0.0;
    real        offset = 0.0;
    real        vout, gate, split;

    int failures = 0;

    larldo_sar dut (
        .clk        (clk),
        .en         (en),
        .cmp        (cmp),
        .trim       (trim),
        .cal        (cal),
        .soft_start (soft_start),
        .strobe     (strobe),
        .ready      (ready)
    );

    // The model's default step of 0.1 ns would make this bench run for
    // minutes. A step of 2 ns still settles the 69 ns first-stage pole, and
    // gives the same code as 0.1 ns at every offset of the sweep.
    larldo_model #(.STEP_NS(MODEL_STEP_NS)) model (
        .en         (en),
        .clk        (clk),
        .trim       (trim),
        .cal        (cal),
        .soft_start (soft_start),
        .strobe     (strobe),
        .vref       (vref),
        .iload      (iload),
        .offset     (offset),
        .cmp        (cmp),
        .vout       (vout),
        .gate       (gate),
        .split      (split)
    );

    always #(PERIOD_NS / 2.0) clk = ~clk;

    // ------------------------------------------------------------------------
    // Model parameters, the same plusargs as the model reads
    // ------------------------------------------------------------------------
    real vos, a1, gm1, i_half, latch_offset;
    real i_bit [5];

    task automatic parameter_value(input string name, output real value);
        string format;
        format = {name, "=%f"};
        if (!$value$plusargs(format, value))
            $fatal(1, "larldo_sar_tb: no +%s", name);
    endtask

    task automatic read_parameters();
        parameter_value("vref",         vref);
        parameter_value("iload",        iload);
        parameter_value("vos",          vos);
        parameter_value("a1",           a1);
        parameter_value("gm1",          gm1);
        parameter_value("i_bit0",       i_bit[0]);
        parameter_value("i_bit1",       i_bit[1]);
        parameter_value("i_bit2",       i_bit[2]);
        parameter_value("i_bit3",       i_bit[3]);
        parameter_value("i_bit4",       i_bit[4]);
        parameter_value("i_half",       i_half);
        parameter_value("latch_offset", latch_offset);

        if (!(vref > 0.0 && a1 > 0.0 && gm1 > 0.0 && i_half > 0.0))
            $fatal(1, "larldo_sar_tb: vref %g, a1 %g, gm1 %g, i_half %g", vref, a1, gm1, i_half);
        for (int k = 0; k < 5; k++)
            if (!(i_bit[k] > 0.0))
                $fatal(1, "larldo_sar_tb: i_bit%0d is %g", k, i_bit[k]);
    endtask

    // ------------------------------------------------------------------------
    // Ideal code
    // ------------------------------------------------------------------------
    // DAC current taken from B less that taken from A while CAL is high
    function automatic real dac_difference(input logic [4:0] code);
        real total;
        total = -i_half;
        for (int k = 0; k < 5; k++)
            total += code[k] ? i_bit[k] : -i_bit[k];
        return total;
    endfunction

    // input offset above which the code leaves V(A) below V(B)
    function automatic real code_edge(input logic [4:0] code);
        return dac_difference(code) / gm1 - vos;
    endfunction

    // largest code with V(A) below V(B), 00000 when there is none
    function automatic logic [4:0] ideal_code(input real input_offset);
        logic [4:0] best;
        best = 5'd0;
        for (int code = 0; code < 32; code++)
            if (code_edge(5'(code)) < input_offset)
                best = 5'(code);
        return best;
    endfunction

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------
    task automatic check(input bit condition, input string what);
        if (!condition) begin
            failures++;
            $display("miss: offset %.3f mV, %s", offset * 1e3, what);
        end
    endtask

    task automatic check_reset(input string when);
        check(trim === 5'b10000 && cal === 1'b1 && soft_start === 1'b0 && strobe === 1'b0 && ready === 1'b0,
              $sformatf("reset state %s, outputs %b %b %b %b %b", when, trim, cal, soft_start, strobe, ready));
    endtask

    // trial bit decided at edge n, 00000 at the other edges
    function automatic logic [4:0] trial_at(input int edge_count);
        if (edge_count < FIRST_DECIDED || edge_count > LAST_DECIDED || (edge_count - FIRST_DECIDED) % 2 != 0)
            return 5'b00000;
        return 5'b10000 >> ((edge_count - FIRST_DECIDED) / 2);
    endfunction

    // ------------------------------------------------------------------------
    // One calibration, with en raised rise_ns after a rising edge
    // ------------------------------------------------------------------------
    // The code expected after each edge follows the comparator answer that
    // the model gave at that edge, so the SAR is checked against the answers
    // it really got, and the model against the ideal code once at the end.
    task automatic calibrate(input real input_offset, input real rise_ns, input int stop_edge);
        logic [4:0] expected, trial;
        logic       answer;
        bit         expect_cal, expect_soft, expect_strobe, expect_ready;

        offset   = input_offset;
        expected = 5'b10000;

        en = 1'b0;
        repeat (3) @(posedge clk);
        #1 check_reset("with en low");
        @(posedge clk);
        #(rise_ns) en = 1'b1;

        for (int n = 1; n <= stop_edge; n++) begin
            @(posedge clk);
            answer = cmp;
            trial  = trial_at(n);
            if (trial != 5'b00000) begin
                check(answer !== 1'bx && answer !== 1'bz, $sformatf("edge %0d, cmp %b", n, answer));
                expected = (answer ? expected & ~trial : expected) | (trial >> 1);
            end

            #1;
            expect_cal    = n < SOFT_EDGE;
            expect_soft   = n >= SOFT_EDGE && n < RUN_EDGE;
            expect_strobe = n >= SETTLE_EDGE && n < SOFT_EDGE;
            expect_ready  = n >= RUN_EDGE;
            check(cal === expect_cal,         $sformatf("edge %0d, cal %b", n, cal));
            check(soft_start === expect_soft, $sformatf("edge %0d, soft_start %b", n, soft_start));
            check(strobe === expect_strobe,   $sformatf("edge %0d, strobe %b", n, strobe));
            check(ready === expect_ready,     $sformatf("edge %0d, ready %b", n, ready));
            check(trim === expected,          $sformatf("edge %0d, trim %b against %b", n, trim, expected));
        end
    endtask

    // search ended within one step of the ideal code
    task automatic check_near(input real input_offset, input real rise_ns = 100.0);
        int ideal;
        calibrate(input_offset, rise_ns, LAST_CHECKED);
        ideal = ideal_code(input_offset);
        check(!$isunknown(trim) && int'(trim) >= ideal - 1 && int'(trim) <= ideal + 1,
              $sformatf("code %b, ideal %b", trim, 5'(ideal)));
    endtask

    // search ended on a range end
    task automatic check_end(input real input_offset, input logic [4:0] code);
        calibrate(input_offset, 100.0, LAST_CHECKED);
        check(trim === code, $sformatf("code %b past the range end, expected %b", trim, code));
    endtask

    // ------------------------------------------------------------------------
    // Reset in the middle of a phase, with the clock running
    // ------------------------------------------------------------------------
    task automatic interrupt(input real input_offset, input int stop_edge, input real fall_ns);
        calibrate(input_offset, 100.0, stop_edge);
        #(fall_ns - 1.0) en = 1'b0;
        #0.001 check_reset($sformatf("at once after en fell %0.1f ns past edge %0d", fall_ns, stop_edge));
        repeat (4) begin
            @(posedge clk);
            #1 check_reset($sformatf("held after en fell past edge %0d", stop_edge));
        end
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    real low_end, high_end, step, past_end, spacing;

    initial begin
        read_parameters();
        low_end  = code_edge(5'd0);
        high_end = code_edge(5'd31);
        step     = 2.0 * i_bit[0] / gm1;
        past_end = step + ((latch_offset < 0.0) ? -latch_offset : latch_offset) / a1;
        if (!(high_end > low_end))
            $fatal(1, "larldo_sar_tb: DAC range %g to %g V", low_end, high_end);
        $display("DAC range %.3f to %.3f mV at the input, step %.3f mV", low_end * 1e3, high_end * 1e3, step * 1e3);

        #10 en = 1'b0;
        #1 check_reset("after en first fell");

        // offsets across the range and three steps beyond it
        spacing = (high_end - low_end + 6.0 * step) / (SWEEP_POINTS - 1);
        for (int i = 0; i < SWEEP_POINTS; i++)
            check_near(low_end - 3.0 * step + i * spacing);

        // range ends
        check_end(low_end - past_end,                5'b00000);
        check_end(low_end - 4.0 * step,              5'b00000);
        check_end(low_end - (high_end - low_end),    5'b00000);
        check_end(high_end + past_end,               5'b11111);
        check_end(high_end + 4.0 * step,             5'b11111);
        check_end(high_end + (high_end - low_end),   5'b11111);

        // en close to either side of a clock edge
        check_near(code_edge(5'd10) + 0.5 * step, 1.0);
        check_near(code_edge(5'd12) + 0.5 * step, 5.0);
        check_near(code_edge(5'd22) + 0.5 * step, PERIOD_NS - 5.0);
        check_near(code_edge(5'd24) + 0.5 * step, PERIOD_NS - 1.0);

        // reset in settle, each reset followed by a whole search
        interrupt(code_edge(5'd7) + 0.5 * step, 5, PERIOD_NS / 3.0);
        check_near(code_edge(5'd25) + 0.3 * step);

        // reset in the search, 5 ns before each decision edge or a third of a period after it
        for (int n = FIRST_DECIDED - 1; n <= LAST_DECIDED; n++) begin
            interrupt(code_edge(5'd7) + 0.5 * step, n, (n % 2 == 0) ? PERIOD_NS - 5.0 : PERIOD_NS / 3.0);
            check_near(code_edge(5'(3 * n - 20)) + 0.5 * step);
        end

        // reset in soft start and run
        interrupt(code_edge(5'd7) + 0.5 * step, 20, PERIOD_NS / 3.0);
        check_near(code_edge(5'd19) + 0.5 * step);
        interrupt(code_edge(5'd7) + 0.5 * step, 28, PERIOD_NS / 3.0);
        check_near(code_edge(5'd19) + 0.5 * step);

        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
