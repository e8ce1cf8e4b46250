// ============================================================================
// larldo_model_tb.sv  -  model and SAR from EN to settled VOUT
// ============================================================================

`timescale 1ns/1ps

module larldo_model_tb;

    // ------------------------------------------------------------------------
    // Run settings
    // ------------------------------------------------------------------------
    real vref, iload, gload, offset;
    real en_time, stop_time, average_time;

    task automatic setting(input string name, output real value);
        string format;
        format = {name, "=%f"};
        if (!$value$plusargs(format, value))
            $fatal(1, "larldo_model_tb: no +%s", name);
    endtask

    initial begin
        setting("vref",         vref);
        setting("iload",        iload);
        setting("gload",        gload);
        setting("offset",       offset);
        setting("en_time",      en_time);
        setting("stop_time",    stop_time);
        setting("average_time", average_time);
    end

    // ------------------------------------------------------------------------
    // SAR and model
    // ------------------------------------------------------------------------
    logic       clk = 1'b0;
    logic       en  = 1'b0;
    logic       cmp;
    logic [4:0] trim;
    logic       cal, soft_start, strobe, ready;
    real        vout, gate, split, ivin;

    larldo_sar sar (
        .clk        (clk),
        .en         (en),
        .cmp        (cmp),
        .trim       (trim),
        .cal        (cal),
        .soft_start (soft_start),
        .strobe     (strobe),
        .ready      (ready)
    );

    larldo_model model (
        .en         (en),
        .clk        (clk),
        .trim       (trim),
        .cal        (cal),
        .soft_start (soft_start),
        .strobe     (strobe),
        .vref       (vref),
        .iload      (iload),
        .gload      (gload),
        .offset     (offset),
        .cmp        (cmp),
        .vout       (vout),
        .gate       (gate),
        .split      (split),
        .ivin       (ivin)
    );

    // 2 MHz bench clock, first rising edge at 250 ns as on the wake bench
    initial begin
        #250;
        forever begin
            clk = 1'b1;
            #250;
            clk = 1'b0;
            #250;
        end
    end

    initial begin
        #1;
        #(en_time - 1.0);
        en = 1'b1;
    end

    // ------------------------------------------------------------------------
    // Figures
    // ------------------------------------------------------------------------
    real ready_time = -1.0;
    real vout_sum   = 0.0;
    real ivin_sum   = 0.0;
    int  samples    = 0;

    always @(posedge ready)
        if (ready_time < 0.0)
            ready_time = $realtime;

    initial begin
        #1;
        #(stop_time - average_time - 1.0);
        repeat (int'(average_time)) begin
            #1;
            vout_sum += vout;
            ivin_sum += ivin;
            samples++;
        end
        if (ready_time < 0.0)
            $fatal(1, "larldo_model_tb: READY never rose");
        $display("model_vout = %.9f", vout_sum / samples);
        $display("model_code = %0d", trim);
        $display("model_ready_us = %.4f", (ready_time - en_time) * 1e-3);
        $display("model_vin_ma = %.6f", ivin_sum / samples * 1e3);
        $display("model_gate = %.6f", gate);
        $display("model_split_mv = %.6f", split * 1e3);
        $finish;
    end

endmodule
