`timescale 1ns/1ps

// serial pins of one sequencer, with its outputs checked on every falling clock edge
module seq_tester #(
    parameter label = "tester",
    parameter real half_period_ns = 10.0
) (
    output logic       clk,
    output logic       rst_n,
    output logic       sen,
    output logic       sdi,
    input  logic       sdo,
    input  logic [7:0] ret_on,
    input  logic [7:0] ret_off,
    input  logic [4:0] mux_sel
);

    integer failures = 0;

    // expected fields, counted clock edges since the load edge
    logic [7:0] shifted = '0;
    logic       expected_en = 1'b0;
    logic [2:0] expected_mux = '0;
    logic [3:0] expected_dwell = '0;
    integer     cycle = 0;
    logic       loading = 1'b0;

    initial begin
        clk = 1'b0;
        rst_n = 1'b0;
        sen = 1'b0;
        sdi = 1'b0;
    end

    always #(half_period_ns) clk = ~clk;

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

    function automatic integer expected_state();
        return expected_en ? (cycle >> expected_dwell) % 8 : 0;
    endfunction

    // the first 20 are printed, the rest only counted
    task automatic fail(input string what);
        failures = failures + 1;
        if (failures <= 20)
            $display("FAIL %0s t=%0t %s", label, $time, what);
        if (failures == 20)
            $display("FAIL %0s: further failures are counted, not printed", label);
    endtask

    always @(posedge clk) begin
        if (loading)
            cycle <= 0;
        else
            cycle <= cycle + 1;
    end

    always @(negedge clk) begin
        integer state;
        logic [7:0] on_expected;
        if (rst_n) begin
            state = expected_state();
            on_expected = expected_en ? (8'd1 << state) : 8'd0;
            if (ret_on !== on_expected)
                fail($sformatf("ret_on %b, expected %b (state %0d)", ret_on, on_expected, state));
            if (ret_off !== (expected_en ? ~on_expected : 8'd0))
                fail($sformatf("ret_off %b, expected %b (state %0d)", ret_off, ~on_expected, state));
            if (mux_sel !== expected_sel(expected_en, expected_mux, state))
                fail($sformatf("mux_sel %b, expected %b (mux %0d state %0d)", mux_sel,
                               expected_sel(expected_en, expected_mux, state), expected_mux, state));
            if ((ret_on & ret_off) !== 8'd0)
                fail("a return both on and off");
        end
    end

    task automatic reset();
        rst_n = 1'b0;
        sen = 1'b0;
        sdi = 1'b0;
        shifted = '0;
        expected_en = 1'b0;
        expected_mux = '0;
        expected_dwell = '0;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (2) @(negedge clk);
        if (ret_on !== 0 || ret_off !== 0 || mux_sel !== 0)
            fail("not in normal operation after reset");
    endtask

    // sdo is read before the rising edge that shifts the bit in
    task automatic shift_bit(input logic value, output logic readback);
        @(negedge clk);
        sen = 1'b1;
        sdi = value;
        readback = sdo;
        shifted = {shifted[6:0], value};
    endtask

    // sen low, the fields update on the next rising edge
    task automatic end_shift();
        @(negedge clk);
        sen = 1'b0;
        sdi = 1'b0;
        loading = 1'b1;
        @(posedge clk);
        {expected_en, expected_mux, expected_dwell} <= shifted;
        @(negedge clk);
        loading = 1'b0;
    endtask

    task automatic shift_in(input logic [7:0] value, output logic [7:0] readback);
        integer i;
        logic bit_readback;
        for (i = 7; i >= 0; i = i - 1) begin
            shift_bit(value[i], bit_readback);
            readback[i] = bit_readback;
        end
        end_shift();
    endtask

    task automatic load(input logic en, input logic [2:0] mux, input logic [3:0] dwell);
        logic [7:0] ignored;
        shift_in({en, mux, dwell}, ignored);
    endtask

    task automatic wait_cycle(input integer target);
        while (cycle != target)
            @(negedge clk);
    endtask

    // cycles until ret_on leaves the given state, counted from the load edge
    task automatic measure_dwell(input integer state, input integer expected);
        integer cycles;
        cycles = 0;
        while (ret_on !== 8'd1 << ((state + 1) % 8) && cycles < 2 * expected + 2) begin
            @(negedge clk);
            cycles = cycles + 1;
        end
        if (cycles !== expected)
            fail($sformatf("state %0d ended after %0d cycles, expected %0d", state, cycles, expected));
    endtask

endmodule

module seq_tb;

    localparam real pi = 3.14159265358979;

    // tester at the 50 MHz clock limit, 1 MHz tone as in the testmode bench, 20 mV on each RF pin
    localparam real clock_ns = 20.0;
    localparam real tone_hz = 1e6;
    localparam real tone_v = 0.04;
    localparam real step_ns = 1.0;

    // readings from 0.5 us into each state, over two tone cycles
    localparam logic [3:0] reading_dwell = 4'd7;
    localparam integer settle_cycles = 25;
    localparam integer read_cycles = 100;
    localparam integer samples = $rtoi(read_cycles * clock_ns / step_ns);

    // TEST within 0.5% (0.04 dB) of the expected tone. The expected reading carries the model's gains,
    // amplifier response and compression, so only its IF node poles (0.01% at 1 MHz) are left out, and the
    // bound stays well inside the 0.2 dB test-pin agreement.
    localparam real tolerance = 0.005;

    real vdd = 1.8;
    real vss = 0.0;
    real iref = 20e-6;
    real lop = 0.0;
    real lon = 0.0;
    real rfp = 0.0;
    real rfn = 0.0;
    wire real ifp, ifn, test;
    wire logic clk, rst_n, sen, sdi, sdo;

    wire logic       seq_clk, seq_rst_n, seq_sen, seq_sdi, seq_sdo;
    wire logic [7:0] ret_on;
    wire logic [7:0] ret_off;
    wire logic [4:0] mux_sel;

    real full_i, full_q;
    real gain_i_re, gain_i_im, gain_q_re, gain_q_im;
    real amplitude_mv [0:7];

    // the model, loaded and read at its pins
    sulharmix_model #(.step_s(step_ns * 1e-9)) dut (
        .VDD(vdd), .VSS(vss), .LOP(lop), .LON(lon), .RFP(rfp), .RFN(rfn), .IREF(iref),
        .IFP(ifp), .IFN(ifn), .TEST(test),
        .CLK(clk), .RST_N(rst_n), .SEN(sen), .SDI(sdi), .SDO(sdo)
    );

    seq_tester #(.label("model"), .half_period_ns(clock_ns / 2.0)) tester (
        .clk(clk), .rst_n(rst_n), .sen(sen), .sdi(sdi), .sdo(sdo),
        .ret_on(dut.ret_on), .ret_off(dut.ret_off), .mux_sel(dut.mux_sel)
    );

    // The sequencer alone runs on a 1 ns clock, which its zero-delay RTL allows, so the long dwell
    // cases take 0.3 ms of simulated time and the model's time step runs through that much only.
    sulharmix_seq sequencer (
        .CLK(seq_clk), .RST_N(seq_rst_n), .SEN(seq_sen), .SDI(seq_sdi), .SDO(seq_sdo),
        .ret_on(ret_on), .ret_off(ret_off), .mux_sel(mux_sel)
    );

    seq_tester #(.label("sequencer"), .half_period_ns(0.5)) driver (
        .clk(seq_clk), .rst_n(seq_rst_n), .sen(seq_sen), .sdi(seq_sdi), .sdo(seq_sdo),
        .ret_on(ret_on), .ret_off(ret_off), .mux_sel(mux_sel)
    );

    // tone, set half a step ahead of the model's sample
    initial begin
        #(step_ns / 2.0);
        forever begin
            rfp = tone_v / 2.0 * $sin(2.0 * pi * tone_hz * ($realtime + step_ns / 2.0) * 1e-9);
            rfn = -rfp;
            #(step_ns);
        end
    end

    // fundamental of vsat tanh(x / vsat) over the input amplitude
    function automatic real compression(input real amplitude, input real vsat);
        real x;
        x = amplitude / vsat;
        return 1.0 - x ** 2 / 4.0 + x ** 4 / 12.0;
    endfunction

    function automatic real full_reading(input real gain_re, input real gain_im, input real vsat);
        real amplified;
        amplified = dut.testmode_switch_gain * tone_v * $sqrt(gain_re ** 2 + gain_im ** 2);
        return 0.5 * amplified * compression(amplified, vsat);
    endfunction

    // mean and sine and cosine parts of TEST over whole tone cycles
    task automatic read_test(output real mean, output real sine, output real cosine);
        integer n;
        real t;
        mean = 0.0;
        sine = 0.0;
        cosine = 0.0;
        #(step_ns / 2.0);
        for (n = 0; n < samples; n = n + 1) begin
            t = ($realtime - step_ns / 2.0) * 1e-9;
            mean = mean + test;
            sine = sine + test * $sin(2.0 * pi * tone_hz * t);
            cosine = cosine + test * $cos(2.0 * pi * tone_hz * t);
            #(step_ns);
        end
        mean = mean / samples;
        sine = 2.0 * sine / samples;
        cosine = 2.0 * cosine / samples;
    endtask

    // In state k the gate drives the I path for even k and Q for odd k, negated in states 2, 3, 6 and 7.
    // sign is the polarity of TEST against RF, 0 where the mux taps the idle path or no path.
    task automatic expected_reading(input logic en, input logic [2:0] mux, input integer state,
                                    output real level, output integer sign, output logic q_path);
        integer tap;
        integer state_sign;
        state_sign = (state % 4 < 2) ? 1 : -1;
        q_path = state % 2;
        sign = 0;
        level = vss;
        tap = 0;
        if (en) begin
            case (mux)
                3'd1, 3'd2, 3'd3, 3'd4: tap = mux;
                3'd5: level = dut.core_vbias_v;
                3'd6: tap = (state % 4 == 0) ? 1 : (state % 4 == 1) ? 3 : (state % 4 == 2) ? 2 : 4;
                default: ;
            endcase
        end
        if (tap != 0) begin
            level = dut.core_output_cm_v;
            if ((tap >= 3) == q_path)
                sign = (tap % 2 == 1) ? state_sign : -state_sign;
        end
    endtask

    task automatic check_reading(input logic en, input logic [2:0] mux, input integer state);
        real level, mean, sine, cosine, amplitude, full, gain_re, gain_im, bound;
        integer sign;
        logic q_path;

        read_test(mean, sine, cosine);
        expected_reading(en, mux, state, level, sign, q_path);
        amplitude = $sqrt(sine ** 2 + cosine ** 2);
        full = q_path ? full_q : full_i;
        gain_re = q_path ? gain_q_re : gain_i_re;
        gain_im = q_path ? gain_q_im : gain_i_im;
        bound = tolerance * ((full_i > full_q) ? full_i : full_q);
        if (en && mux == 3'd6)
            amplitude_mv[state] = amplitude * 1e3;

        if (mean - level > bound || level - mean > bound)
            tester.fail($sformatf("mux %0d state %0d: TEST level %.5f V, expected %.5f V", mux, state, mean, level));
        if (sign == 0 && amplitude > bound)
            tester.fail($sformatf("mux %0d state %0d: TEST tone %.4f mV, expected none", mux, state, amplitude * 1e3));
        if (sign != 0 && (amplitude - full > tolerance * full || full - amplitude > tolerance * full))
            tester.fail($sformatf("mux %0d state %0d: TEST tone %.4f mV, expected %.4f mV",
                                  mux, state, amplitude * 1e3, full * 1e3));
        if (sign != 0 && sign * (sine * gain_re + cosine * gain_im) <= 0.0)
            tester.fail($sformatf("mux %0d state %0d: TEST tone of the wrong polarity", mux, state));
    endtask

    // eight states, each read after settling
    task automatic read_states(input logic en, input logic [2:0] mux);
        integer state;
        for (state = 0; state < 8; state = state + 1) begin
            tester.wait_cycle((state << reading_dwell) + settle_cycles);
            check_reading(en, mux, state);
        end
    endtask

    task automatic model_cases();
        logic [7:0] word, previous, readback;
        integer m;

        // each amplifier's gain at the tone, from the model's own poles and zeros
        dut.ifamp_response(0, tone_hz, gain_i_re, gain_i_im);
        dut.ifamp_response(1, tone_hz, gain_q_re, gain_q_im);
        full_i = full_reading(gain_i_re, gain_i_im, dut.vsat_i);
        full_q = full_reading(gain_q_re, gain_q_im, dut.vsat_q);

        tester.reset();

        // load, then reload in state 3, which restarts state 0
        word = {1'b1, 3'd6, reading_dwell};
        tester.shift_in(word, readback);
        tester.wait_cycle((3 << reading_dwell) + 64);
        tester.shift_in(word, readback);
        if (readback !== word)
            tester.fail($sformatf("SDO read back %h, expected %h", readback, word));
        previous = word;

        // the tester's sequence, each state on its own path
        read_states(1'b1, 3'd6);

        // every other code through the eight states, 0 and 7 open
        for (m = 0; m < 8; m = m + 1) begin
            if (m == 6)
                continue;
            word = {1'b1, m[2:0], reading_dwell};
            tester.shift_in(word, readback);
            if (readback !== previous)
                tester.fail($sformatf("SDO read back %h, expected %h", readback, previous));
            previous = word;
            read_states(1'b1, m[2:0]);
        end

        // TEST_EN clear, every return back at VBIAS and the mux open
        tester.load(1'b0, 3'd1, reading_dwell);
        tester.wait_cycle(settle_cycles);
        check_reading(1'b0, 3'd1, 0);
    endtask

    task automatic sequencer_cases();
        logic [7:0] readback;
        logic bit_readback;
        integer d, m, k;

        driver.reset();

        // every mux code through all eight states
        for (m = 0; m < 8; m = m + 1) begin
            driver.load(1'b1, m[2:0], 4'd1);
            repeat (2 * 8 + 3) @(negedge seq_clk);
        end

        // dwell lengths, each state and the wrap back to state 0
        for (d = 0; d <= 15; d = d + ((d < 3) ? 1 : 6)) begin
            driver.load(1'b1, 3'd6, d[3:0]);
            if (ret_on !== 8'd1)
                driver.fail($sformatf("dwell %0d did not start in state 0", d));
            for (k = 0; k < 9; k = k + 1)
                driver.measure_dwell(k % 8, 1 << d);
        end

        // restart at state 0 on every load
        driver.load(1'b1, 3'd6, 4'd2);
        repeat (13) @(negedge seq_clk);
        if (ret_on === 8'd1)
            driver.fail("sequence did not advance before the reload");
        driver.load(1'b1, 3'd6, 4'd2);
        if (ret_on !== 8'd1 || mux_sel !== 5'b00001)
            driver.fail("reload did not restart at state 0");
        repeat (5) @(negedge seq_clk);
        driver.load(1'b1, 3'd3, 4'd0);
        if (ret_on !== 8'd1 || mux_sel !== 5'b00100)
            driver.fail("reload with a new mux code did not restart at state 0");

        // reload mid-dwell with a smaller dwell restarts the count too
        driver.load(1'b1, 3'd6, 4'd15);
        repeat (30000) @(negedge seq_clk);
        if (ret_on !== 8'd1)
            driver.fail("dwell 15 left state 0 before 30000 cycles");
        driver.load(1'b1, 3'd6, 4'd3);
        for (k = 0; k < 80; k = k + 1) begin
            if (ret_on !== 8'd1 << ((k >> 3) % 8))
                driver.fail($sformatf("cycle %0d after the dwell 3 reload: ret_on %b, expected state %0d",
                                      k, ret_on, (k >> 3) % 8));
            @(negedge seq_clk);
        end

        // readback of the previous word on sdo
        driver.shift_in(8'hA7, readback);
        driver.shift_in(8'h5C, readback);
        if (readback !== 8'hA7)
            driver.fail($sformatf("sdo read back %h, expected a7", readback));
        driver.shift_in(8'h00, readback);
        if (readback !== 8'h5C)
            driver.fail($sformatf("sdo read back %h, expected 5c", readback));

        // mux gated by test_en
        for (m = 0; m < 8; m = m + 1) begin
            driver.load(1'b0, m[2:0], 4'd0);
            repeat (10) begin
                @(negedge seq_clk);
                if (mux_sel !== 5'b0 || ret_on !== 8'd0 || ret_off !== 8'd0)
                    driver.fail($sformatf("outputs active with test_en clear, mux %0d", m));
            end
        end

        // mux code 7 opens the mux in every state
        driver.load(1'b1, 3'd7, 4'd0);
        repeat (16) begin
            @(negedge seq_clk);
            if (mux_sel !== 5'b0)
                driver.fail("mux code 7 not open");
        end

        // clearing test_en alone returns to normal operation
        driver.load(1'b1, 3'd1, 4'd0);
        repeat (3) @(negedge seq_clk);
        driver.load(1'b0, 3'd1, 4'd0);
        if (mux_sel !== 5'b0 || ret_on !== 8'd0 || ret_off !== 8'd0)
            driver.fail("clearing test_en left the mux or a return active");

        // fields hold while shifting, four zeros clear test_en
        driver.load(1'b1, 3'd2, 4'd0);
        repeat (4) begin
            driver.shift_bit(1'b0, bit_readback);
            if (mux_sel !== 5'b00010)
                driver.fail("fields changed before sen fell");
        end
        driver.end_shift();
        repeat (4) @(negedge seq_clk);
    endtask

    initial begin
        integer state;

        fork
            model_cases();
            sequencer_cases();
        join

        for (state = 0; state < 8; state = state + 1)
            $display("test_state%0d_mv = %.4f", state, amplitude_mv[state]);
        $display("failures = %0d", tester.failures + driver.failures);
        $finish;
    end

    // a hung case ends the run as a failure
    initial begin
        #2e6;
        $display("FAIL the cases did not finish within 2 ms");
        $display("failures = %0d", tester.failures + driver.failures + 1);
        $finish;
    end

endmodule
