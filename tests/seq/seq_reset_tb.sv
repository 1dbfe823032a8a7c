`timescale 1ns/1ps

module seq_reset_tb;

    logic       clk;
    logic       rst_n;
    logic       sen;
    logic       sdi;
    logic       sdo;
    logic [7:0] ret_on;
    logic [7:0] ret_off;
    logic [4:0] mux_sel;
    logic [4:0] gain_trim;
    logic [4:0] phase_trim;
    logic       sideband;

    real        vdd = 1.8;
    real        vss = 0.0;
    real        iref = 20e-6;
    real        lop = 0.0;
    real        lon = 0.0;
    real        rfp = 0.0;
    real        rfn = 0.0;
    wire real   ifp, ifn, test;
    wire logic  model_sdo;

    integer unknown_outputs = 0;
    integer reset_errors = 0;

    sulharmix_seq dut (
        .CLK(clk), .RST_N(rst_n), .SEN(sen), .SDI(sdi), .SDO(sdo),
        .ret_on(ret_on), .ret_off(ret_off), .mux_sel(mux_sel),
        .gain_trim(gain_trim), .phase_trim(phase_trim), .sideband(sideband)
    );

    // the model on the same pins, at its own time step
    sulharmix_model model (
        .VDD(vdd), .VSS(vss), .LOP(lop), .LON(lon), .RFP(rfp), .RFN(rfn), .IREF(iref), .EN(1'b1),
        .IFP(ifp), .IFN(ifn), .TEST(test),
        .CLK(clk), .RST_N(rst_n), .SEN(sen), .SDI(sdi), .SDO(model_sdo)
    );

    // a difference of zero rules out nan and infinity
    task automatic check_real(input string when, input string name, input real value);
        if (!(value - value == 0.0)) begin
            unknown_outputs = unknown_outputs + 1;
            $display("UNKNOWN %s: model %s is %f", when, name, value);
        end
    endtask

    always #10 clk = (clk === 1'b0);

    task automatic check(input string when);
        logic [32:0] outputs;
        outputs = {sdo, ret_on, ret_off, mux_sel, gain_trim, phase_trim, sideband};
        for (int i = 0; i < $bits(outputs); i = i + 1)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz) begin
                unknown_outputs = unknown_outputs + 1;
                $display("UNKNOWN %s: output bit %0d is %b", when, i, outputs[i]);
            end
        if (ret_on !== 8'd0 || ret_off !== 8'd0 || mux_sel !== 5'd0 || sdo !== 1'b0
                || gain_trim !== 5'd0 || phase_trim !== 5'd0 || sideband !== 1'b0) begin
            reset_errors = reset_errors + 1;
            $display("RESET %s: sdo %b ret_on %b ret_off %b mux_sel %b gain_trim %b phase_trim %b sideband %b", when,
                     sdo, ret_on, ret_off, mux_sel, gain_trim, phase_trim, sideband);
        end
        if ({dut.test_en, dut.mux, dut.dwell, dut.observe} !== 9'd0 || dut.shift !== 20'd0) begin
            reset_errors = reset_errors + 1;
            $display("RESET %s: fields %b, register %h", when, {dut.test_en, dut.mux, dut.dwell, dut.observe},
                     dut.shift);
        end

        if (model_sdo === 1'bx || model_sdo === 1'bz) begin
            unknown_outputs = unknown_outputs + 1;
            $display("UNKNOWN %s: model SDO is %b", when, model_sdo);
        end
        check_real(when, "IFP", ifp);
        check_real(when, "IFN", ifn);
        check_real(when, "TEST", test);
        if (model_sdo !== 1'b0 || test != vss) begin
            reset_errors = reset_errors + 1;
            $display("RESET %s: model SDO %b, TEST %f V with the mux open", when, model_sdo, test);
        end
    endtask

    initial begin
        // inputs unknown until 1 ns, then reset asserted with every input driven
        #1;
        rst_n = 1'b0;
        clk = 1'b0;
        sen = 1'b1;
        sdi = 1'b1;
        #1 check("reset at start");

        // clock running, serial pins busy
        repeat (12) begin
            @(negedge clk);
            sdi = ~sdi;
            check("reset with clock");
        end

        // release with sen low, nothing loaded
        sen = 1'b0;
        sdi = 1'b0;
        @(negedge clk);
        rst_n = 1'b1;
        repeat (20) begin
            @(negedge clk);
            check("after release");
        end

        // load test mode with both trims off zero in the lower sideband, then reset mid-sequence
        sen = 1'b1;
        for (int i = 19; i >= 0; i = i - 1) begin
            sdi = ({8'hE1, 1'b0, 5'b10110, 5'b01011, 1'b1} >> i) & 1;
            @(negedge clk);
        end
        sen = 1'b0;
        repeat (5) @(negedge clk);
        if (ret_on === 8'd0 || gain_trim === 5'd0 || phase_trim === 5'd0 || sideband !== 1'b1) begin
            reset_errors = reset_errors + 1;
            $display("RESET nothing for the second reset to clear: ret_on %b gain_trim %b phase_trim %b sideband %b",
                     ret_on, gain_trim, phase_trim, sideband);
        end
        #3 rst_n = 1'b0;
        #1 check("asynchronous reset");
        repeat (4) begin
            @(negedge clk);
            check("second reset");
        end

        $display("reset_errors = %0d", reset_errors);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
