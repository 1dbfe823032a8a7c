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
    input  logic [4:0] mux_sel,
    input  logic [4:0] gain_trim,
    input  logic [4:0] phase_trim,
    input  logic       sideband
);

    localparam integer width = 20;

    integer failures = 0;

    // expected fields, counted clock edges since the load edge
    logic [width - 1:0] shifted = '0;
    logic       expected_en = 1'b0;
    logic [2:0] expected_mux = '0;
    logic [3:0] expected_dwell = '0;
    logic       expected_observe = 1'b0;
    logic [4:0] expected_gain = '0;
    logic [4:0] expected_phase = '0;
    logic       expected_sideband = 1'b0;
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

    // observe holds state 0 with every return at VBIAS
    function automatic logic stepping();
        return expected_en && !expected_observe;
    endfunction

    function automatic integer expected_state();
        return stepping() ? (cycle >> expected_dwell) % 8 : 0;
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
            on_expected = stepping() ? (8'd1 << state) : 8'd0;
            if (ret_on !== on_expected)
                fail($sformatf("ret_on %b, expected %b (state %0d)", ret_on, on_expected, state));
            if (ret_off !== (stepping() ? ~on_expected : 8'd0))
                fail($sformatf("ret_off %b, expected %b (state %0d)", ret_off, ~on_expected, state));
            if (mux_sel !== expected_sel(expected_en, expected_mux, state))
                fail($sformatf("mux_sel %b, expected %b (mux %0d state %0d)", mux_sel,
                               expected_sel(expected_en, expected_mux, state), expected_mux, state));
            if ((ret_on & ret_off) !== 8'd0)
                fail("a return both on and off");
            if (gain_trim !== expected_gain)
                fail($sformatf("gain_trim %b, expected %b", gain_trim, expected_gain));
            if (phase_trim !== expected_phase)
                fail($sformatf("phase_trim %b, expected %b", phase_trim, expected_phase));
            if (sideband !== expected_sideband)
                fail($sformatf("sideband %b, expected %b", sideband, expected_sideband));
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
        expected_observe = 1'b0;
        expected_gain = '0;
        expected_phase = '0;
        expected_sideband = 1'b0;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (2) @(negedge clk);
        if (ret_on !== 0 || ret_off !== 0 || mux_sel !== 0 || gain_trim !== 0 || phase_trim !== 0)
            fail("not in normal operation after reset");
        if (sideband !== 1'b0)
            fail($sformatf("sideband %b after reset, expected the upper sideband", sideband));
    endtask

    // sdo is read before the rising edge that shifts the bit in
    task automatic shift_bit(input logic value, output logic readback);
        @(negedge clk);
        sen = 1'b1;
        sdi = value;
        readback = sdo;
        shifted = {shifted[width - 2:0], value};
    endtask

    // sen low, the fields update on the next rising edge
    task automatic end_shift();
        @(negedge clk);
        sen = 1'b0;
        sdi = 1'b0;
        loading = 1'b1;
        @(posedge clk);
        {expected_en, expected_mux, expected_dwell, expected_observe, expected_gain, expected_phase,
         expected_sideband} <= shifted;
        @(negedge clk);
        loading = 1'b0;
    endtask

    task automatic shift_in(input logic [width - 1:0] value, output logic [width - 1:0] readback);
        integer i;
        logic bit_readback;
        for (i = width - 1; i >= 0; i = i - 1) begin
            shift_bit(value[i], bit_readback);
            readback[i] = bit_readback;
        end
        end_shift();
    endtask

    task automatic load_word(input logic [width - 1:0] value);
        logic [width - 1:0] ignored;
        shift_in(value, ignored);
    endtask

    task automatic load(input logic en, input logic [2:0] mux, input logic [3:0] dwell);
        load_word({en, mux, dwell, {(width - 8){1'b0}}});
    endtask

    // readback as a tester does it, sdo fed back to sdi, then the load edge
    task automatic recirculate(output logic [width - 1:0] readback);
        integer i;
        for (i = width - 1; i >= 0; i = i - 1) begin
            @(negedge clk);
            sen = 1'b1;
            sdi = sdo;
            readback[i] = sdo;
            shifted = {shifted[width - 2:0], sdo};
        end
        end_shift();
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

    // Observe runs the LO at 50 MHz with the RF 16 MHz above twice it. The model's LO-driven path sees the LO
    // only through its phase, so this stands for 1.22 GHz at the bench's 1 ns step, and the IF and the sum
    // product at 216 MHz both have whole cycles in a 250 ns reading. A separate run of the model at 1.22 GHz
    // and its 10 ps step read the same +8 gain and -8 phase steps within 1e-5 dB and 1e-5 degrees.
    localparam real observe_lo_hz = 50e6;
    localparam real observe_if_hz = 16e6;
    localparam real observe_rf_hz = 2.0 * observe_lo_hz + observe_if_hz;
    localparam real observe_lo_v = 0.35;
    localparam real observe_rf_v = 0.01;
    localparam integer observe_settle_cycles = 15;
    localparam integer observe_samples = $rtoi(250.0 / step_ns);

    // In either sideband the wanted tone must beat its image by the lower-sideband IRR row's 25 dB, and the two
    // wanted gains differ by the Q path's small mismatch only. In observe the lower sideband negates the Q
    // reading, which is exact but for the amplifiers' state at the load.
    localparam real sideband_irr_db = 25.0;
    localparam real sideband_gain_db = 0.5;
    localparam real sideband_match = 1e-3;

    // EN low puts VSS on every output from the next step. After EN rises the outputs settle with the model's
    // wake-up pole, read at one time constant and at 5 us, the wake-up row's bound.
    localparam real wake_check_ns = 5000.0;
    localparam real wake_match = 0.01;
    localparam real awake_v = 1e-3;

    // TEST against the model's own output on the selected path, then that output against the model's gain
    // at the IF (the 1 ns step moves the loss of the IF node poles by about 0.02%) and Q's phase against I's
    localparam real observe_match = 1e-6;
    localparam real observe_level = 0.002;
    localparam real observe_phase_deg = 0.02;

    // A trim step is read within 0.002 dB and 0.005 degrees, at most a twentieth of one code of either trim.
    // The 15 mV reading is compressed by 2e-4 of its amplitude in the amplifier's tanh, which moves a +15 gain
    // step by 2e-4 dB. The phase of a step read within 1e-7 degrees when these bounds were set.
    localparam real trim_db = 0.002;
    localparam real trim_deg = 0.005;
    localparam real trim_other = 1e-6;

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
    wire logic [4:0] gain_trim;
    wire logic [4:0] phase_trim;
    wire logic       sideband;

    real full_i, full_q;
    real gain_i_re, gain_i_im, gain_q_re, gain_q_im;
    real amplitude_mv [0:7];
    real source_t;
    logic lo_on = 1'b0;
    logic en = 1'b1;
    real rf_hz = observe_rf_hz;
    logic q_inverted = 1'b0;

    // the model, loaded and read at its pins
    sulharmix_model #(.step_s(step_ns * 1e-9)) dut (
        .VDD(vdd), .VSS(vss), .LOP(lop), .LON(lon), .RFP(rfp), .RFN(rfn), .IREF(iref), .EN(en),
        .IFP(ifp), .IFN(ifn), .TEST(test),
        .CLK(clk), .RST_N(rst_n), .SEN(sen), .SDI(sdi), .SDO(sdo)
    );

    seq_tester #(.label("model"), .half_period_ns(clock_ns / 2.0)) tester (
        .clk(clk), .rst_n(rst_n), .sen(sen), .sdi(sdi), .sdo(sdo),
        .ret_on(dut.ret_on), .ret_off(dut.ret_off), .mux_sel(dut.mux_sel),
        .gain_trim(dut.gain_trim), .phase_trim(dut.phase_trim), .sideband(dut.sideband)
    );

    // The sequencer alone runs on a 1 ns clock, which its zero-delay RTL allows, so the long dwell
    // cases take 0.3 ms of simulated time and the model's time step runs through that much only.
    sulharmix_seq sequencer (
        .CLK(seq_clk), .RST_N(seq_rst_n), .SEN(seq_sen), .SDI(seq_sdi), .SDO(seq_sdo),
        .ret_on(ret_on), .ret_off(ret_off), .mux_sel(mux_sel),
        .gain_trim(gain_trim), .phase_trim(phase_trim), .sideband(sideband)
    );

    seq_tester #(.label("sequencer"), .half_period_ns(0.5)) driver (
        .clk(seq_clk), .rst_n(seq_rst_n), .sen(seq_sen), .sdi(seq_sdi), .sdo(seq_sdo),
        .ret_on(ret_on), .ret_off(ret_off), .mux_sel(mux_sel),
        .gain_trim(gain_trim), .phase_trim(phase_trim), .sideband(sideband)
    );

    // register word in shift order, upper sideband
    function automatic logic [19:0] word(input logic en, input logic [2:0] mux, input logic [3:0] dwell,
                                         input logic observe, input logic [4:0] gain, input logic [4:0] phase);
        return {en, mux, dwell, observe, gain, phase, 1'b0};
    endfunction

    function automatic logic [19:0] lower(input logic [19:0] value);
        return {value[19:1], 1'b1};
    endfunction

    function automatic logic [19:0] fields();
        return {sequencer.test_en, sequencer.mux, sequencer.dwell, sequencer.observe,
                sequencer.gain_trim, sequencer.phase_trim, sequencer.sideband};
    endfunction

    // tone, or the LO and its RF tone, set half a step ahead of the model's sample
    initial begin
        #(step_ns / 2.0);
        forever begin
            source_t = ($realtime + step_ns / 2.0) * 1e-9;
            if (lo_on) begin
                lop = observe_lo_v * $sin(2.0 * pi * observe_lo_hz * source_t);
                rfp = observe_rf_v / 2.0 * $sin(2.0 * pi * rf_hz * source_t);
            end else begin
                lop = 0.0;
                rfp = tone_v / 2.0 * $sin(2.0 * pi * tone_hz * source_t);
            end
            lon = -lop;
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
            if (q_path && q_inverted)
                sign = -sign;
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
        if (en && mux == 3'd6 && !q_inverted)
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

    // phasors of TEST and of the model's own IFIP and IFQP at the IF, over whole cycles
    task automatic read_observed(output real test_re, output real test_im, output real ifip_re, output real ifip_im,
                                 output real ifqp_re, output real ifqp_im);
        integer n;
        real t, c, s, ifip, ifqp;
        test_re = 0.0;
        test_im = 0.0;
        ifip_re = 0.0;
        ifip_im = 0.0;
        ifqp_re = 0.0;
        ifqp_im = 0.0;
        #(step_ns / 2.0);
        for (n = 0; n < observe_samples; n = n + 1) begin
            t = ($realtime - step_ns / 2.0) * 1e-9;
            c = 2.0 * $cos(2.0 * pi * observe_if_hz * t) / observe_samples;
            s = -2.0 * $sin(2.0 * pi * observe_if_hz * t) / observe_samples;
            ifip = dut.core_output_cm_v + dut.if_i / 2.0;
            ifqp = dut.core_output_cm_v + dut.if_q / 2.0;
            test_re += test * c;
            test_im += test * s;
            ifip_re += ifip * c;
            ifip_im += ifip * s;
            ifqp_re += ifqp * c;
            ifqp_im += ifqp * s;
            #(step_ns);
        end
    endtask

    function automatic real magnitude(input real re, input real im);
        return $sqrt(re ** 2 + im ** 2);
    endfunction

    function automatic real angle_deg(input real re, input real im);
        return $atan2(im, re) * 180.0 / pi;
    endfunction

    // into -180 to 180 degrees
    function automatic real wrap_deg(input real deg);
        return deg - 360.0 * $floor((deg + 180.0) / 360.0);
    endfunction

    // figure names carry m for a negative code
    // load, settle and read, TEST being the model's own output on the selected path
    task automatic observe_reading(input logic [19:0] value, output real path_re, output real path_im,
                                   output real other_re, output real other_im);
        real test_re, test_im, ifip_re, ifip_im, ifqp_re, ifqp_im, error;
        logic q_path;
        q_path = value[18:16] == 3'd3;
        tester.load_word(value);
        tester.wait_cycle(observe_settle_cycles);
        read_observed(test_re, test_im, ifip_re, ifip_im, ifqp_re, ifqp_im);
        path_re = q_path ? ifqp_re : ifip_re;
        path_im = q_path ? ifqp_im : ifip_im;
        other_re = q_path ? ifip_re : ifqp_re;
        other_im = q_path ? ifip_im : ifqp_im;
        error = magnitude(test_re - path_re, test_im - path_im);
        if (error > observe_match * magnitude(path_re, path_im))
            tester.fail($sformatf("observe %h: TEST %.5f mV at %.3f deg, %0s %.5f mV at %.3f deg", value,
                                  1e3 * magnitude(test_re, test_im), angle_deg(test_re, test_im),
                                  q_path ? "IFQP" : "IFIP", 1e3 * magnitude(path_re, path_im),
                                  angle_deg(path_re, path_im)));
    endtask

    task automatic observe_cases();
        real i_re, i_im, q_re, q_im, path_re, path_im, other_re, other_im, gain_re, gain_im;
        real expected_i, expected_q, expected_deg, step_db, step_deg, want_db, want_deg;
        integer n, gain_code, phase_code;
        integer gain_codes [0:4];
        integer phase_codes [0:4];

        lo_on = 1'b1;

        // each path at code zero, against the model's conversion gain with the LO running
        observe_reading(word(1'b1, 3'd1, 4'd0, 1'b1, 5'd0, 5'd0), i_re, i_im, q_re, q_im);
        observe_reading(word(1'b1, 3'd3, 4'd0, 1'b1, 5'd0, 5'd0), q_re, q_im, i_re, i_im);
        dut.ifamp_response(0, observe_if_hz, gain_re, gain_im);
        expected_i = dut.core_i_gain * observe_rf_v * magnitude(gain_re, gain_im) / 2.0;
        expected_deg = -angle_deg(gain_re, gain_im);
        dut.ifamp_response(1, observe_if_hz, gain_re, gain_im);
        expected_q = dut.core_q_gain * observe_rf_v * magnitude(gain_re, gain_im) / 2.0;
        expected_deg = wrap_deg(expected_deg + angle_deg(gain_re, gain_im) + dut.core_q_phase_deg);
        if (magnitude(i_re, i_im) < (1.0 - observe_level) * expected_i
                || magnitude(i_re, i_im) > (1.0 + observe_level) * expected_i)
            tester.fail($sformatf("observe IFIP %.5f mV, expected %.5f mV", 1e3 * magnitude(i_re, i_im), 1e3 * expected_i));
        if (magnitude(q_re, q_im) < (1.0 - observe_level) * expected_q
                || magnitude(q_re, q_im) > (1.0 + observe_level) * expected_q)
            tester.fail($sformatf("observe IFQP %.5f mV, expected %.5f mV", 1e3 * magnitude(q_re, q_im), 1e3 * expected_q));
        step_deg = wrap_deg(angle_deg(q_re, q_im) - angle_deg(i_re, i_im));
        if (step_deg - expected_deg > observe_phase_deg || expected_deg - step_deg > observe_phase_deg)
            tester.fail($sformatf("observe Q against I %.3f deg, expected %.3f deg", step_deg, expected_deg));
        $display("observe_ifip_mv = %.5f", 1e3 * magnitude(i_re, i_im));
        $display("observe_ifqp_mv = %.5f", 1e3 * magnitude(q_re, q_im));
        $display("observe_q_phase_deg = %.4f", step_deg);

        // each trim against code zero, read at IFQP, with the I path unmoved
        gain_codes = '{8, -8, 0, 0, 15};
        phase_codes = '{0, 0, 8, -8, -16};
        for (n = 0; n < 5; n = n + 1) begin
            gain_code = gain_codes[n];
            phase_code = phase_codes[n];
            observe_reading(word(1'b1, 3'd3, 4'd0, 1'b1, gain_code[4:0], phase_code[4:0]),
                            path_re, path_im, other_re, other_im);
            step_db = 20.0 * $log10(magnitude(path_re, path_im) / magnitude(q_re, q_im));
            step_deg = wrap_deg(angle_deg(path_re, path_im) - angle_deg(q_re, q_im));
            want_db = gain_code * dut.trim_gain_step_db + phase_code * dut.trim_phase_gain_db;
            want_deg = phase_code * dut.trim_phase_step_deg + gain_code * dut.trim_gain_phase_deg;
            if (step_db - want_db > trim_db || want_db - step_db > trim_db)
                tester.fail($sformatf("gain code %0d phase code %0d: Q moved %.5f dB, expected %.5f dB",
                                      gain_code, phase_code, step_db, want_db));
            if (step_deg - want_deg > trim_deg || want_deg - step_deg > trim_deg)
                tester.fail($sformatf("gain code %0d phase code %0d: Q moved %.5f deg, expected %.5f deg",
                                      gain_code, phase_code, step_deg, want_deg));
            if (magnitude(other_re - i_re, other_im - i_im) > trim_other * magnitude(i_re, i_im))
                tester.fail($sformatf("gain code %0d phase code %0d moved the I path", gain_code, phase_code));
            $display("trim_gain%0s%0d_phase%0s%0d_db = %.5f", (gain_code < 0) ? "m" : "", (gain_code < 0) ? -gain_code : gain_code,
                     (phase_code < 0) ? "m" : "", (phase_code < 0) ? -phase_code : phase_code, step_db);
            $display("trim_gain%0s%0d_phase%0s%0d_deg = %.5f", (gain_code < 0) ? "m" : "", (gain_code < 0) ? -gain_code : gain_code,
                     (phase_code < 0) ? "m" : "", (phase_code < 0) ? -phase_code : phase_code, step_deg);
        end

        // observe without TEST_EN, then normal operation, the mux open in both
        for (n = 0; n < 2; n = n + 1) begin
            tester.load_word(word(1'b0, 3'd3, 4'd0, n == 0, 5'd0, 5'd0));
            tester.wait_cycle(observe_settle_cycles);
            repeat (observe_samples) begin
                #(step_ns);
                if (test != vss)
                    tester.fail($sformatf("TEST at %.5f V with TEST_EN clear, observe %0d", test, n == 0));
            end
        end

        lo_on = 1'b0;
    endtask

    task automatic model_cases();
        logic [19:0] word_now, previous, readback;
        integer m;

        // each amplifier's gain at the tone, from the model's own poles and zeros
        dut.ifamp_response(0, tone_hz, gain_i_re, gain_i_im);
        dut.ifamp_response(1, tone_hz, gain_q_re, gain_q_im);
        full_i = full_reading(gain_i_re, gain_i_im, dut.vsat_i);
        full_q = full_reading(gain_q_re, gain_q_im, dut.vsat_q);

        tester.reset();

        // load, then reload in state 3, which restarts state 0
        word_now = word(1'b1, 3'd6, reading_dwell, 1'b0, 5'd0, 5'd0);
        tester.shift_in(word_now, readback);
        tester.wait_cycle((3 << reading_dwell) + 64);
        tester.shift_in(word_now, readback);
        if (readback !== word_now)
            tester.fail($sformatf("SDO read back %h, expected %h", readback, word_now));
        previous = word_now;

        // the tester's sequence, each state on its own path
        read_states(1'b1, 3'd6);

        // every other code through the eight states, 0 and 7 open
        for (m = 0; m < 8; m = m + 1) begin
            if (m == 6)
                continue;
            word_now = word(1'b1, m[2:0], reading_dwell, 1'b0, 5'd0, 5'd0);
            tester.shift_in(word_now, readback);
            if (readback !== previous)
                tester.fail($sformatf("SDO read back %h, expected %h", readback, previous));
            previous = word_now;
            read_states(1'b1, m[2:0]);
        end

        // the lower sideband: every Q reading changes sign and the I readings stay
        word_now = lower(word(1'b1, 3'd6, reading_dwell, 1'b0, 5'd0, 5'd0));
        tester.shift_in(word_now, readback);
        if (readback !== previous)
            tester.fail($sformatf("SDO read back %h, expected %h", readback, previous));
        q_inverted = 1'b1;
        read_states(1'b1, 3'd6);
        q_inverted = 1'b0;

        // TEST_EN clear, every return back at VBIAS and the mux open
        tester.load(1'b0, 3'd1, reading_dwell);
        tester.wait_cycle(settle_cycles);
        check_reading(1'b0, 3'd1, 0);

        observe_cases();
        sideband_cases();
        power_cases();
    endtask

    // IFP - IFN at the IF over whole cycles, as a phasor
    task automatic read_output(output real re, output real im);
        integer n;
        real t;
        re = 0.0;
        im = 0.0;
        #(step_ns / 2.0);
        for (n = 0; n < observe_samples; n = n + 1) begin
            t = ($realtime - step_ns / 2.0) * 1e-9;
            re += (ifp - ifn) * 2.0 * $cos(2.0 * pi * observe_if_hz * t) / observe_samples;
            im -= (ifp - ifn) * 2.0 * $sin(2.0 * pi * observe_if_hz * t) / observe_samples;
            #(step_ns);
        end
    endtask

    // normal operation with the LO running, each sideband against the tone above and below twice the LO
    task automatic sideband_cases();
        real re, im, q_re, q_im, i_re, i_im, lower_q_re, lower_q_im, lower_i_re, lower_i_im;
        real amplitude [0:3];
        real upper_irr_db, lower_irr_db, wanted_db;
        integer n;

        lo_on = 1'b1;
        for (n = 0; n < 4; n = n + 1) begin
            rf_hz = 2.0 * observe_lo_hz + ((n % 2 == 0) ? observe_if_hz : -observe_if_hz);
            tester.load_word((n < 2) ? word(1'b0, 3'd0, 4'd0, 1'b0, 5'd0, 5'd0)
                                     : lower(word(1'b0, 3'd0, 4'd0, 1'b0, 5'd0, 5'd0)));
            tester.wait_cycle(observe_settle_cycles);
            read_output(re, im);
            amplitude[n] = magnitude(re, im);
        end
        rf_hz = observe_rf_hz;
        upper_irr_db = 20.0 * $log10(amplitude[0] / amplitude[1]);
        lower_irr_db = 20.0 * $log10(amplitude[3] / amplitude[2]);
        wanted_db = 20.0 * $log10(amplitude[3] / amplitude[0]);
        if (!(upper_irr_db >= sideband_irr_db))
            tester.fail($sformatf("upper sideband: wanted over image %.2f dB", upper_irr_db));
        if (!(lower_irr_db >= sideband_irr_db))
            tester.fail($sformatf("lower sideband: wanted over image %.2f dB", lower_irr_db));
        if (wanted_db > sideband_gain_db || -wanted_db > sideband_gain_db)
            tester.fail($sformatf("lower sideband's wanted tone %.3f dB from the upper's", wanted_db));
        $display("sideband_upper_irr_db = %.3f", upper_irr_db);
        $display("sideband_lower_irr_db = %.3f", lower_irr_db);
        $display("sideband_wanted_db = %.4f", wanted_db);

        // observe readings, Q negated and I unmoved
        observe_reading(word(1'b1, 3'd3, 4'd0, 1'b1, 5'd0, 5'd0), q_re, q_im, i_re, i_im);
        observe_reading(lower(word(1'b1, 3'd3, 4'd0, 1'b1, 5'd0, 5'd0)), lower_q_re, lower_q_im, lower_i_re, lower_i_im);
        if (magnitude(lower_q_re + q_re, lower_q_im + q_im) > sideband_match * magnitude(q_re, q_im))
            tester.fail($sformatf("observe IFQP in the lower sideband %.5f mV at %.3f deg, upper %.5f mV at %.3f deg",
                                  1e3 * magnitude(lower_q_re, lower_q_im), angle_deg(lower_q_re, lower_q_im),
                                  1e3 * magnitude(q_re, q_im), angle_deg(q_re, q_im)));
        if (magnitude(lower_i_re - i_re, lower_i_im - i_im) > sideband_match * magnitude(i_re, i_im))
            tester.fail("the lower sideband moved the I path in observe");
        lo_on = 1'b0;
    endtask

    // EN low and back, with TEST on VBIAS in observe and the register kept through it
    task automatic power_cases();
        real expected, bound;
        tester.load_word(word(1'b1, 3'd5, 4'd0, 1'b1, 5'd0, 5'd0));
        tester.wait_cycle(settle_cycles);
        if (test != dut.core_vbias_v)
            tester.fail($sformatf("TEST at %.5f V on VBIAS before power-down, expected %.5f V", test, dut.core_vbias_v));

        en = 1'b0;
        #(2.0 * step_ns);
        repeat (1000) begin
            if (ifp != vss || ifn != vss || test != vss)
                tester.fail($sformatf("EN low: IFP %.5f V, IFN %.5f V, TEST %.5f V, expected VSS", ifp, ifn, test));
            #(step_ns);
        end

        en = 1'b1;
        #(dut.wake_s * 1e9);
        expected = vss + (1.0 - $exp(-1.0)) * (dut.core_vbias_v - vss);
        bound = wake_match * (dut.core_vbias_v - vss);
        if (test - expected > bound || expected - test > bound)
            tester.fail($sformatf("TEST at %.5f V one wake-up time constant after EN, expected %.5f V", test, expected));
        $display("wake_test_v = %.5f", test);
        #(wake_check_ns - dut.wake_s * 1e9);
        if (test - dut.core_vbias_v > awake_v || dut.core_vbias_v - test > awake_v)
            tester.fail($sformatf("TEST at %.5f V 5 us after EN, expected %.5f V", test, dut.core_vbias_v));
        if ((ifp + ifn) / 2.0 - dut.core_output_cm_v > awake_v || dut.core_output_cm_v - (ifp + ifn) / 2.0 > awake_v)
            tester.fail($sformatf("IFP and IFN at %.5f V 5 us after EN, expected %.5f V", (ifp + ifn) / 2.0,
                                  dut.core_output_cm_v));
    endtask

    // a reload must leave the returns and the mux where the first load put them
    task automatic check_reload(input logic [19:0] loaded, input logic [19:0] reloaded, input string what);
        logic [7:0] on_before, off_before;
        logic [4:0] sel_before;
        driver.load_word(loaded);
        repeat (5) @(negedge seq_clk);
        on_before = ret_on;
        off_before = ret_off;
        sel_before = mux_sel;
        driver.load_word(reloaded);
        repeat (5) begin
            @(negedge seq_clk);
            if (ret_on !== on_before || ret_off !== off_before || mux_sel !== sel_before)
                driver.fail($sformatf("%s reload moved the returns or the mux (word %h)", what, reloaded));
        end
    endtask

    task automatic sequencer_cases();
        logic [19:0] readback, loaded, reloaded;
        logic bit_readback;
        integer d, m, k;

        driver.reset();

        // reset value, every field zero and the register reading back zero
        if (fields() !== 20'd0 || sequencer.shift !== 20'd0 || sideband !== 1'b0)
            driver.fail($sformatf("fields %h and register %h after reset, expected zero", fields(), sequencer.shift));
        driver.recirculate(readback);
        if (readback !== 20'd0)
            driver.fail($sformatf("sdo read back %h after reset, expected zero", readback));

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
        driver.shift_in(20'hB4F87, readback);
        driver.shift_in(20'h58B68, readback);
        if (readback !== 20'hB4F87)
            driver.fail($sformatf("sdo read back %h, expected b4f87", readback));
        driver.shift_in(20'h00000, readback);
        if (readback !== 20'h58B68)
            driver.fail($sformatf("sdo read back %h, expected 58b68", readback));

        // readback with sdo fed back to sdi leaves the register and every field as loaded
        for (k = 0; k < 4; k = k + 1) begin
            loaded = (k == 0) ? lower(word(1'b1, 3'd3, 4'd2, 1'b1, 5'b10110, 5'b01101))
                   : (k == 1) ? word(1'b1, 3'd6, 4'd1, 1'b0, 5'b01001, 5'b10010)
                   : (k == 2) ? lower(word(1'b0, 3'd5, 4'd9, 1'b1, 5'b11111, 5'b10000))
                   : lower(word(1'b0, 3'd0, 4'd0, 1'b0, 5'd0, 5'd0));
            driver.load_word(loaded);
            repeat (7) @(negedge seq_clk);
            driver.recirculate(readback);
            if (readback !== loaded)
                driver.fail($sformatf("recirculated readback %h, expected %h", readback, loaded));
            if (sequencer.shift !== loaded || fields() !== loaded)
                driver.fail($sformatf("register %h and fields %h after readback, expected %h",
                                      sequencer.shift, fields(), loaded));
        end

        // a reload of the trims alone, in observe and in normal operation, leaves the returns and the mux
        for (k = 0; k < 2; k = k + 1) begin
            loaded = (k == 0) ? word(1'b1, 3'd3, 4'd2, 1'b1, 5'd0, 5'd0) : word(1'b0, 3'd3, 4'd2, 1'b0, 5'd0, 5'd0);
            reloaded = {loaded[19:11], 5'b01000, 5'b11000, loaded[0]};
            check_reload(loaded, reloaded, "trim");
            if (fields() !== reloaded)
                driver.fail($sformatf("fields %h after the trim reload, expected %h", fields(), reloaded));
        end

        // a reload of SIDEBAND alone, either way, leaves every other field, the returns and the mux
        for (k = 0; k < 3; k = k + 1) begin
            loaded = (k == 0) ? word(1'b1, 3'd3, 4'd2, 1'b1, 5'b01011, 5'b10101)
                   : (k == 1) ? word(1'b0, 3'd3, 4'd2, 1'b0, 5'b10001, 5'b01110)
                   : lower(word(1'b0, 3'd5, 4'd7, 1'b1, 5'b11111, 5'b00001));
            reloaded = {loaded[19:1], ~loaded[0]};
            check_reload(loaded, reloaded, "sideband");
            if (fields() !== reloaded || sideband !== reloaded[0])
                driver.fail($sformatf("fields %h and sideband %b after the sideband reload, expected %h",
                                      fields(), sideband, reloaded));
        end

        // in stepping test mode a trim reload restarts state 0, as every load does
        driver.load_word(word(1'b1, 3'd4, 4'd1, 1'b0, 5'd0, 5'd0));
        repeat (5) @(negedge seq_clk);
        driver.load_word(word(1'b1, 3'd4, 4'd1, 1'b0, 5'd3, 5'b11101));
        if (ret_on !== 8'd1 || mux_sel !== 5'b01000)
            driver.fail("trim reload in test mode did not restart at state 0");

        // observe: every return at VBIAS, the mux on its code, MUX_ACTIVE held on IFIP
        for (m = 0; m < 8; m = m + 1) begin
            driver.load_word(word(1'b1, m[2:0], 4'd0, 1'b1, 5'd0, 5'd0));
            repeat (20) begin
                @(negedge seq_clk);
                if (ret_on !== 8'd0 || ret_off !== 8'd0)
                    driver.fail($sformatf("a return off VBIAS in observe, mux %0d", m));
                if ((m == 1 || m == 6) && mux_sel !== 5'b00001)
                    driver.fail($sformatf("mux_sel %b in observe with mux %0d, expected IFIP", mux_sel, m));
                if (m == 3 && mux_sel !== 5'b00100)
                    driver.fail($sformatf("mux_sel %b in observe with mux 3, expected IFQP", mux_sel));
            end
        end

        // observe without test_en shows nothing
        for (m = 0; m < 8; m = m + 1) begin
            driver.load_word(word(1'b0, m[2:0], 4'd0, 1'b1, 5'd0, 5'd0));
            repeat (10) begin
                @(negedge seq_clk);
                if (mux_sel !== 5'b0 || ret_on !== 8'd0 || ret_off !== 8'd0)
                    driver.fail($sformatf("outputs active in observe with test_en clear, mux %0d", m));
            end
        end

        // from observe back to normal operation, and on into stepping test mode
        driver.load_word(word(1'b1, 3'd3, 4'd0, 1'b1, 5'd0, 5'd0));
        repeat (3) @(negedge seq_clk);
        driver.load_word(word(1'b0, 3'd3, 4'd0, 1'b0, 5'd0, 5'd0));
        if (mux_sel !== 5'b0 || ret_on !== 8'd0 || ret_off !== 8'd0)
            driver.fail("leaving observe left the mux or a return active");
        driver.load_word(word(1'b1, 3'd6, 4'd0, 1'b1, 5'd0, 5'd0));
        repeat (3) @(negedge seq_clk);
        driver.load_word(word(1'b1, 3'd6, 4'd0, 1'b0, 5'd0, 5'd0));
        if (ret_on !== 8'd1 || ret_off !== 8'hFE || mux_sel !== 5'b00001)
            driver.fail("leaving observe for test mode did not start at state 0");
        repeat (12) @(negedge seq_clk);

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

        // fields hold while shifting, and a short word loads what the register then holds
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
