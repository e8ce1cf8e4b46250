// ============================================================================
// larldo_sweep_tb.sv  -  model calibrated or held over many offsets
// ============================================================================

`timescale 1ns/1ps

// A model step of 2 ns settles the 69 ns first-stage pole and the Miller
// loop, and keeps a point near 0.15 s of run time. The step can be set to
// the model's own 0.1 ns with -P to check a few points.
module larldo_sweep_tb #(
    parameter real MODEL_STEP_NS = 2.0
);

    // ------------------------------------------------------------------------
    // Timing, in ns after EN rises
    // ------------------------------------------------------------------------
    localparam real PERIOD_NS = 500.0;

    // full load averaged where the model bench averages it, light load after
    localparam real SEARCH_FULL_NS = 15000.0;
    localparam real HELD_FULL_NS   = 3000.0;
    localparam real LIGHT_NS       = 3000.0;
    localparam real WINDOW_NS      = 1000.0;
    localparam real READY_LIMIT_NS = 14000.0;

    // ------------------------------------------------------------------------
    // Settings
    // ------------------------------------------------------------------------
    real   vref, full_load, light_load;
    string points_file;
    int    held;

    task automatic setting(input string name, output real value);
        string format;
        format = {name, "=%f"};
        if (!$value$plusargs(format, value))
            $fatal(1, "larldo_sweep_tb: no +%s", name);
    endtask

    // ------------------------------------------------------------------------
    // SAR, model and the held code beside the SAR
    // ------------------------------------------------------------------------
    logic       clk = 1'b0;
    logic       en  = 1'b0;
    logic       cmp;
    logic [4:0] sar_trim, held_trim = 5'b10000;
    logic       sar_cal, sar_soft, sar_strobe, ready;
    real        iload  = 0.0;
    real        offset = 0.0;
    real        vout, gate, split;

    // In a held run the SAR stays in reset and the code goes straight to the
    // model with CAL low, as the register would keep it after the search.
    logic       sar_en;
    logic [4:0] trim;
    logic       cal, soft_start, strobe;

    assign sar_en     = en && held == 0;
    assign trim       = held != 0 ? held_trim : sar_trim;
    assign cal        = held != 0 ? 1'b0 : sar_cal;
    assign soft_start = held != 0 ? 1'b0 : sar_soft;
    assign strobe     = held != 0 ? 1'b0 : sar_strobe;

    larldo_sar sar (
        .clk        (clk),
        .en         (sar_en),
        .cmp        (cmp),
        .trim       (sar_trim),
        .cal        (sar_cal),
        .soft_start (sar_soft),
        .strobe     (sar_strobe),
        .ready      (ready)
    );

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

    // 2 MHz bench clock, first rising edge at 250 ns as on the wake bench
    initial begin
        #(PERIOD_NS / 2.0);
        forever begin
            clk = 1'b1;
            #(PERIOD_NS / 2.0);
            clk = 1'b0;
            #(PERIOD_NS / 2.0);
        end
    end

    // ------------------------------------------------------------------------
    // VOUT over one window, sampled between model steps
    // ------------------------------------------------------------------------
    task automatic window_average(output real average);
        real sum;
        int  count;
        sum   = 0.0;
        count = 0;
        #(MODEL_STEP_NS / 2.0);
        repeat (int'(WINDOW_NS / MODEL_STEP_NS)) begin
            sum += vout;
            count++;
            #(MODEL_STEP_NS);
        end
        average = sum / count;
    endtask

    // last two windows before end_ns after en_time
    task automatic settled(input real en_time, input real end_ns, output real average, output real drift);
        real earlier;
        #(en_time + end_ns - 2.0 * WINDOW_NS - $realtime);
        window_average(earlier);
        window_average(average);
        drift = average - earlier;
    endtask

    // ------------------------------------------------------------------------
    // One point
    // ------------------------------------------------------------------------
    task automatic run_point(input int index, input real input_offset, input int code);
        real en_time, ready_time, full_vout, full_drift, light_vout, light_drift;

        // EN low for at least a microsecond, so VOUT and A - B are back at zero
        en     = 1'b0;
        iload  = full_load;
        offset = input_offset;
        if (held != 0)
            held_trim = 5'(code);
        repeat (3) @(posedge clk);

        // EN rises half a period after a rising edge, as in the model bench
        #(PERIOD_NS / 2.0) en = 1'b1;
        en_time = $realtime;

        if (held == 0) begin
            fork
                @(posedge ready);
                #(READY_LIMIT_NS);
            join_any
            disable fork;
            if (ready !== 1'b1)
                $fatal(1, "larldo_sweep_tb: READY low %0.0f ns after EN at point %0d", READY_LIMIT_NS, index);
            ready_time = $realtime - en_time;
            if ($isunknown(trim))
                $fatal(1, "larldo_sweep_tb: code %b at point %0d", trim, index);
        end else begin
            ready_time = 0.0;
        end

        settled(en_time, held != 0 ? HELD_FULL_NS : SEARCH_FULL_NS, full_vout, full_drift);
        iload = light_load;
        settled($realtime, LIGHT_NS, light_vout, light_drift);

        $display("point %0d %.9e %0d %.9f %.6e %.9f %.6e %.4f", index, input_offset, trim,
                 full_vout, full_drift, light_vout, light_drift, ready_time * 1e-3);
    endtask

    // ------------------------------------------------------------------------
    // Points, one "offset code" line each, the code read only when held
    // ------------------------------------------------------------------------
    initial begin
        int    file, fields, count, code;
        real   input_offset;

        setting("vref",       vref);
        setting("full_load",  full_load);
        setting("light_load", light_load);
        if (!$value$plusargs("held=%d", held))
            $fatal(1, "larldo_sweep_tb: no +held");
        if (!$value$plusargs("points=%s", points_file))
            $fatal(1, "larldo_sweep_tb: no +points");

        file = $fopen(points_file, "r");
        if (file == 0)
            $fatal(1, "larldo_sweep_tb: cannot open %s", points_file);

        count = 0;
        while (!$feof(file)) begin
            fields = $fscanf(file, "%f %d\n", input_offset, code);
            if (fields == -1)
                break;
            if (fields != 2 || (held != 0 && (code < 0 || code > 31)))
                $fatal(1, "larldo_sweep_tb: %s line %0d is not an offset and a code", points_file, count + 1);
            run_point(count, input_offset, code);
            count++;
        end
        $fclose(file);

        $display("sweep_points = %0d", count);
        $finish(0);
    end

endmodule
