// ----------------------------------------------------------------------------
// davgate_run.sv    bench top of the davgate cycle model
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module davgate_run;

    localparam real PERIOD_NS   = 20.0;
    localparam real RISE_NS     = 5.0;
    localparam real EN_DELAY_NS = 2.0;
    localparam real BAND_PCT    = 2.5;

    // ------------------------------------------------------------------------
    // Options
    // ------------------------------------------------------------------------

    string params_path, csv_path;
    int    gain_code   = -1;
    real   photo       = 1e-6;
    real   capacitance = 1e-12;
    real   shift       = 0.0;
    real   bias_start  = 8.0;
    int    en_cycles   = 4;
    int    cycles      = 200;
    int    average     = 100;
    int    substeps    = 40;
    real   probe_v;

    logic       clk  = 1'b0;
    logic       en   = 1'b0;
    logic [2:0] gain = 3'd0;
    logic       dec, ovp, bleed_en;
    logic [2:0] pump_en;
    int         csv  = 0;

    davgate dut (
        .CLK      (clk),
        .EN       (en),
        .TEST     (1'b0),
        .GAIN     (gain),
        .DEC      (dec),
        .OVP      (ovp),
        .PUMP_EN  (pump_en),
        .BLEED_EN (bleed_en)
    );

    task automatic read_options();
        if (!$value$plusargs("params=%s", params_path))
            $fatal(1, "error: +params=FILE is required");
        void'($value$plusargs("photo=%g", photo));
        void'($value$plusargs("capacitance=%g", capacitance));
        void'($value$plusargs("shift=%g", shift));
        void'($value$plusargs("bias_start=%g", bias_start));
        void'($value$plusargs("en_cycles=%d", en_cycles));
        void'($value$plusargs("cycles=%d", cycles));
        void'($value$plusargs("average=%d", average));
        void'($value$plusargs("substeps=%d", substeps));

        if (photo <= 0.0 || capacitance <= 0.0)
            $fatal(1, "error: photocurrent and capacitance must be positive");
        if (en_cycles < 0 || cycles < 1 || average < 1 || average > cycles)
            $fatal(1, "error: need 0 <= en_cycles, 1 <= average <= cycles");
        if (substeps < 1)
            $fatal(1, "error: substeps must be at least 1");
    endtask

    // ------------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------------

    initial begin
        real current, slope;
        real gain_figure, gain_err_pct, ripple_mv, bias_mean_v, start_us;

        read_options();
        dut.read_parameters(params_path);
        dut.set_temperature();

        // APD probe: one current at a given cathode-anode voltage
        if ($value$plusargs("apd_v=%g", probe_v)) begin
            dut.photo_a     = photo;
            dut.apd_c_f     = capacitance;
            dut.apd_shift_v = shift;
            dut.apd_current(probe_v, current, slope);
            $display("apd_current_a = %.9g", current);
            $display("apd_slope_s = %.9g", slope);
            $finish(0);
        end

        if (!$value$plusargs("gain=%d", gain_code) || gain_code < 0 || gain_code > 7)
            $fatal(1, "error: +gain=N with N from 0 to 7 is required");
        gain = gain_code[2:0];

        if ($value$plusargs("csv=%s", csv_path)) begin
            csv = $fopen(csv_path, "w");
            if (csv == 0)
                $fatal(1, "error: cannot write %0s", csv_path);
            $fdisplay(csv, "time_s,bias_v,a2_v,v2_v,v1_v,dec,pump_en,bleed_en,ovp");
        end

        dut.start(photo, capacitance, shift, bias_start, substeps, en_cycles + cycles);
        fork
            begin
                #(en_cycles * PERIOD_NS + EN_DELAY_NS);
                en = 1'b1;
            end
        join_none

        #((en_cycles + cycles) * PERIOD_NS);
        dut.settle();
        dut.figures(average * PERIOD_NS * 1e-9, BAND_PCT,
                    gain_figure, gain_err_pct, ripple_mv, bias_mean_v, start_us);
        if (csv != 0)
            $fclose(csv);

        $display("gain = %.6g", gain_figure);
        $display("gain_err_pct = %.6g", gain_err_pct);
        $display("ripple_mv = %.6g", ripple_mv);
        $display("bias_mean_v = %.6g", bias_mean_v);
        // a run that never settles prints no start-up time
        if (start_us >= 0.0)
            $display("start_us = %.6g", start_us);
        $display("start_settled = %0d", start_us >= 0.0);
        $display("cycles = %0d", cycles);
        $finish(0);
    end

    // clock as in the whole-circuit benches
    initial begin
        #(RISE_NS);
        forever begin
            clk = 1'b1;
            #(PERIOD_NS / 2);
            clk = 1'b0;
            #(PERIOD_NS / 2);
        end
    end

    // one line a cycle, read just after the model's rising-edge update
    always @(posedge clk) begin
        #1;
        if (csv != 0)
            $fdisplay(csv, "%.6e,%.6f,%.6f,%.6f,%.6f,%0d,%0d,%0d,%0d", $realtime * 1e-9 - 1e-9,
                      dut.bias_v, dut.a2_v, dut.v2_v, dut.v1_v, dec, pump_en, bleed_en, ovp);
    end

endmodule
