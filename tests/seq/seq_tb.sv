`timescale 1ns/1ps

module seq_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       sen = 1'b0;
    logic       sdi = 1'b0;
    logic       sdo;
    logic [7:0] ret_on;
    logic [7:0] ret_off;
    logic [4:0] mux_sel;

    integer failures = 0;

    // reference model, advanced by the bench itself
    logic       model_en = 1'b0;
    logic [2:0] model_mux = '0;
    logic [3:0] model_dwell = '0;
    integer     model_cycle = 0;
    logic       model_load = 1'b0;

    sulharmix_seq dut (
        .CLK(clk), .RST_N(rst_n), .SEN(sen), .SDI(sdi), .SDO(sdo),
        .ret_on(ret_on), .ret_off(ret_off), .mux_sel(mux_sel)
    );

    always #10 clk = ~clk;

    function automatic [4:0] expected_sel(input logic en, input logic [2:0] mux, input integer state);
        if (!en)
            return 5'b0;
        case (mux)
            3'd1: return 5'b00001;
            3'd2: return 5'b00010;
            3'd3: return 5'b00100;
            3'd4: return 5'b01000;
            3'd5: return 5'b10000;
            3'd6: begin
                case (state % 4)
                    0: return 5'b00001;
                    1: return 5'b00100;
                    2: return 5'b00010;
                    default: return 5'b01000;
                endcase
            end
            default: return 5'b0;
        endcase
    endfunction

    function automatic integer model_state();
        return model_en ? (model_cycle >> model_dwell) % 8 : 0;
    endfunction

    task automatic fail(input string what);
        failures = failures + 1;
        $display("FAIL t=%0t %s", $time, what);
    endtask

    // every cycle against the model
    always @(posedge clk) begin
        if (model_load)
            model_cycle <= 0;
        else
            model_cycle <= model_cycle + 1;
    end

    always @(negedge clk) begin
        integer state;
        logic [7:0] on_expected;
        if (rst_n) begin
            state = model_state();
            on_expected = model_en ? (8'd1 << state) : 8'd0;
            if (ret_on !== on_expected)
                fail($sformatf("ret_on %b, expected %b (state %0d)", ret_on, on_expected, state));
            if (ret_off !== (model_en ? ~on_expected : 8'd0))
                fail($sformatf("ret_off %b, expected %b (state %0d)", ret_off, ~on_expected, state));
            if (mux_sel !== expected_sel(model_en, model_mux, state))
                fail($sformatf("mux_sel %b, expected %b (mux %0d state %0d)", mux_sel,
                               expected_sel(model_en, model_mux, state), model_mux, state));
            if ((ret_on & ret_off) !== 8'd0)
                fail("a return both on and off");
        end
    end

    // serial load, msb first; sdo is sampled before each shifting edge
    task automatic shift_in(input logic [7:0] value, output logic [7:0] readback);
        integer i;
        for (i = 7; i >= 0; i = i - 1) begin
            @(negedge clk);
            sen = 1'b1;
            sdi = value[i];
            readback[i] = sdo;
        end
        @(negedge clk);
        sen = 1'b0;
        sdi = 1'b0;
        model_load = 1'b1;
        @(posedge clk);
        model_en    <= value[7];
        model_mux   <= value[6:4];
        model_dwell <= value[3:0];
        @(negedge clk);
        model_load = 1'b0;
    endtask

    task automatic load(input logic en, input logic [2:0] mux, input logic [3:0] dwell);
        logic [7:0] ignored;
        shift_in({en, mux, dwell}, ignored);
    endtask

    // cycles until ret_on leaves the given state, counted from the load edge
    task automatic measure_dwell(input integer state, input integer expected);
        integer cycles;
        cycles = 0;
        while (ret_on !== 8'd1 << ((state + 1) % 8) && cycles < 70000) begin
            @(negedge clk);
            cycles = cycles + 1;
        end
        if (cycles !== expected)
            fail($sformatf("state %0d ended after %0d cycles, expected %0d", state, cycles, expected));
    endtask

    initial begin
        logic [7:0] readback;
        integer d, m, k;

        // reset
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (2) @(negedge clk);
        if (ret_on !== 0 || ret_off !== 0 || mux_sel !== 0)
            fail("not in normal operation after reset");

        // every mux code through all eight states
        for (m = 0; m < 8; m = m + 1) begin
            load(1'b1, m[2:0], 4'd1);
            repeat (2 * 8 + 3) @(negedge clk);
        end

        // dwell lengths, each state and the wrap back to state 0
        for (d = 0; d <= 15; d = d + ((d < 3) ? 1 : 6)) begin
            load(1'b1, 3'd6, d[3:0]);
            if (ret_on !== 8'd1)
                fail($sformatf("dwell %0d did not start in state 0", d));
            for (k = 0; k < 9; k = k + 1)
                measure_dwell(k % 8, 1 << d);
        end

        // restart at state 0 on every load
        load(1'b1, 3'd6, 4'd2);
        repeat (13) @(negedge clk);
        if (ret_on === 8'd1)
            fail("sequence did not advance before the reload");
        load(1'b1, 3'd6, 4'd2);
        if (ret_on !== 8'd1 || mux_sel !== 5'b00001)
            fail("reload did not restart at state 0");
        repeat (5) @(negedge clk);
        load(1'b1, 3'd3, 4'd0);
        if (ret_on !== 8'd1 || mux_sel !== 5'b00100)
            fail("reload with a new mux code did not restart at state 0");

        // reload mid-dwell with a smaller dwell restarts the count too
        load(1'b1, 3'd6, 4'd15);
        repeat (30000) @(negedge clk);
        if (ret_on !== 8'd1)
            fail("dwell 15 left state 0 before 30000 cycles");
        load(1'b1, 3'd6, 4'd3);
        for (k = 0; k < 80; k = k + 1) begin
            if (ret_on !== 8'd1 << ((k >> 3) % 8))
                fail($sformatf("cycle %0d after the dwell 3 reload: ret_on %b, expected state %0d",
                               k, ret_on, (k >> 3) % 8));
            @(negedge clk);
        end

        // readback of the previous word on sdo
        shift_in(8'hA7, readback);
        shift_in(8'h5C, readback);
        if (readback !== 8'hA7)
            fail($sformatf("sdo read back %h, expected a7", readback));
        shift_in(8'h00, readback);
        if (readback !== 8'h5C)
            fail($sformatf("sdo read back %h, expected 5c", readback));

        // mux gated by test_en
        for (m = 0; m < 8; m = m + 1) begin
            load(1'b0, m[2:0], 4'd0);
            repeat (10) begin
                @(negedge clk);
                if (mux_sel !== 5'b0 || ret_on !== 8'd0 || ret_off !== 8'd0)
                    fail($sformatf("outputs active with test_en clear, mux %0d", m));
            end
        end

        // mux code 7 opens the mux in every state
        load(1'b1, 3'd7, 4'd0);
        repeat (16) begin
            @(negedge clk);
            if (mux_sel !== 5'b0)
                fail("mux code 7 not open");
        end

        // clearing test_en alone returns to normal operation
        load(1'b1, 3'd1, 4'd0);
        repeat (3) @(negedge clk);
        load(1'b0, 3'd1, 4'd0);
        if (mux_sel !== 5'b0 || ret_on !== 8'd0 || ret_off !== 8'd0)
            fail("clearing test_en left the mux or a return active");

        // fields hold while shifting, four zeros clear test_en
        load(1'b1, 3'd2, 4'd0);
        @(negedge clk);
        sen = 1'b1;
        sdi = 1'b0;
        repeat (4) begin
            @(negedge clk);
            if (mux_sel !== 5'b00010)
                fail("fields changed before sen fell");
        end
        sen = 1'b0;
        model_load = 1'b1;
        @(posedge clk);
        model_en    <= 1'b0;
        model_mux   <= 3'd0;
        model_dwell <= 4'd0;
        @(negedge clk);
        model_load = 1'b0;
        repeat (4) @(negedge clk);

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
