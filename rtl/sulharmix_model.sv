`timescale 1ns/1ps

// The model bench (benches/model.tcl) sets each parameter from the block bench that it is named
// after. The defaults are that bench's figures at tt with the core extracted.
module sulharmix_model #(
    // core bench: mixer output over the RF pins at 16 MHz with the wanted tone, Q against I
    parameter real core_i_gain = 0.4686,
    parameter real core_q_gain = 0.4696,
    parameter real core_q_phase_deg = 88.25,
    // core bench: mixer output at 1 dB compression, from its gain at -15 dBm against -30 dBm
    parameter real core_i_op1db_v = 0.07712,
    parameter real core_q_op1db_v = 0.07748,
    // core bench: IF output offset and common mode, and VBIAS
    parameter real core_offset_v = 4.2e-6,
    parameter real core_output_cm_v = 0.6004,
    parameter real core_vbias_v = 1.129,
    // ifamp bench: gain from the mixer node at 16 MHz, differential output at 1 dB compression
    parameter real ifamp_i_gain_re = 5.143,
    parameter real ifamp_i_gain_im = -2.641,
    parameter real ifamp_q_gain_re = 5.142,
    parameter real ifamp_q_gain_im = -2.644,
    parameter real ifamp_i_op1db_v = 0.7642,
    parameter real ifamp_q_op1db_v = 0.7635,
    // combiner bench: differential output for unit differential I and Q at 16 MHz, both sequences
    parameter real combiner_wanted_re = 0.006672,
    parameter real combiner_wanted_im = -0.9046,
    parameter real combiner_unwanted_re = -0.0000763,
    parameter real combiner_unwanted_im = 0.01035,
    // testmode bench: IF node over the RF pins with one gate fully on, its 1 MHz reading at tt over
    // the amplifier's gain there (4.223 / 6.496), which the model bench does not set
    parameter real testmode_switch_gain = 0.6501,
    // time step, fine enough for the sum product near 4.9 GHz
    parameter real step_s = 10e-12
) (
    input  real  VDD,
    input  real  VSS,
    input  real  LOP,
    input  real  LON,
    input  real  RFP,
    input  real  RFN,
    // current sunk by the IP, in amperes
    input  real  IREF,
    output real  IFP,
    output real  IFN,
    output real  TEST,
    input  logic CLK,
    input  logic RST_N,
    input  logic SEN,
    input  logic SDI,
    output logic SDO
);

    localparam real pi = 3.14159265358979;
    localparam real intermediate_hz = 16e6;
    localparam real vdd_min_v = 1.6;
    localparam real iref_min_a = 10e-6;
    localparam real lo_min_v = 0.2;

    // The model filters the mixer product with two poles at 100 MHz, which stand for the IF shunt
    // capacitors, so the sum product near 4.9 GHz falls 67 dB. Their loss at 16 MHz is divided out
    // of the core gains, which the core bench reads at 16 MHz.
    localparam real node_pole_hz = 100e6;
    localparam real node_loss = 1.0 + (intermediate_hz / node_pole_hz) ** 2;

    // fundamental of vsat * tanh(x / vsat) driven by a sine, at 1 dB compression
    localparam real tanh_op1db = 0.6352;

    logic [7:0] ret_on;
    logic [7:0] ret_off;
    logic [4:0] mux_sel;

    sulharmix_seq sequencer (
        .CLK(CLK), .RST_N(RST_N), .SEN(SEN), .SDI(SDI), .SDO(SDO),
        .ret_on(ret_on), .ret_off(ret_off), .mux_sel(mux_sel)
    );

    // one-pole coefficients
    localparam real node_alpha = 1.0 - $exp(-2.0 * pi * node_pole_hz * step_s);
    localparam real shift_alpha = 1.0 - $exp(-2.0 * pi * intermediate_hz * step_s);

    // combiner as a + b j on I and Q, where a = (W + U) / 2 and b = -j (W - U) / 2
    localparam real combiner_i_re = (combiner_wanted_re + combiner_unwanted_re) / 2.0;
    localparam real combiner_i_im = (combiner_wanted_im + combiner_unwanted_im) / 2.0;
    localparam real combiner_q_re = (combiner_wanted_im - combiner_unwanted_im) / 2.0;
    localparam real combiner_q_im = -(combiner_wanted_re - combiner_unwanted_re) / 2.0;

    // g = a / (1 + j f / p) at 16 MHz gives a = |g|^2 / re(g) and p = 16 MHz re(g) / -im(g)
    localparam real amp_i_gain = (ifamp_i_gain_re ** 2 + ifamp_i_gain_im ** 2) / ifamp_i_gain_re;
    localparam real amp_q_gain = (ifamp_q_gain_re ** 2 + ifamp_q_gain_im ** 2) / ifamp_q_gain_re;
    localparam real amp_i_alpha = 1.0 - $exp(-2.0 * pi * intermediate_hz * ifamp_i_gain_re / -ifamp_i_gain_im * step_s);
    localparam real amp_q_alpha = 1.0 - $exp(-2.0 * pi * intermediate_hz * ifamp_q_gain_re / -ifamp_q_gain_im * step_s);

    localparam real vsat_i = ifamp_i_op1db_v / tanh_op1db;
    localparam real vsat_q = ifamp_q_op1db_v / tanh_op1db;
    localparam real mixer_vsat_i = core_i_op1db_v / tanh_op1db;
    localparam real mixer_vsat_q = core_q_op1db_v / tanh_op1db;

    // LO phase from its rising zero crossings
    real lo, lo_last, lo_peak, lo_peak_running;
    real cross_s, period_s, now_s, last_s;
    integer crossings;
    logic lo_running;
    real theta;

    // mixer, IF nodes, amplifiers and combiner
    real rf, product_i, product_q;
    real node_i1, node_i2, node_q1, node_q2;
    real mixer_i, mixer_q;
    real amp_i, amp_q;
    real if_i, if_q, if_i_lag, if_q_lag, if_out;
    real path_i, path_q;
    logic normal, powered;
    integer k;

    initial begin
        lo_last = 0.0;
        lo_peak = 0.0;
        lo_peak_running = 0.0;
        cross_s = 0.0;
        period_s = 0.0;
        last_s = 0.0;
        crossings = 0;
        node_i1 = 0.0; node_i2 = 0.0; node_q1 = 0.0; node_q2 = 0.0;
        amp_i = 0.0; amp_q = 0.0; if_i_lag = 0.0; if_q_lag = 0.0;

        // the one-pole amplifier needs a lagging, non-inverting gain at 16 MHz
        if (!(ifamp_i_gain_re > 0.0 && ifamp_i_gain_im < 0.0 && ifamp_q_gain_re > 0.0 && ifamp_q_gain_im < 0.0))
            $fatal(1, "sulharmix_model: amplifier gains %g%+gj and %g%+gj have no pole below 16 MHz",
                   ifamp_i_gain_re, ifamp_i_gain_im, ifamp_q_gain_re, ifamp_q_gain_im);
        IFP = 0.0;
        IFN = 0.0;
        TEST = 0.0;
    end

    always #(step_s * 1e9) begin
        now_s = $realtime * 1e-9;

        // LO tracking
        lo = LOP - LON;
        lo_peak_running = (lo > lo_peak_running) ? lo : lo_peak_running;
        if (lo_last < 0.0 && lo >= 0.0) begin
            if (crossings > 0)
                period_s = (last_s + (now_s - last_s) * (-lo_last) / (lo - lo_last)) - cross_s;
            cross_s = last_s + (now_s - last_s) * (-lo_last) / (lo - lo_last);
            crossings = crossings + 1;
            lo_peak = lo_peak_running;
            lo_peak_running = 0.0;
        end
        lo_running = crossings >= 2 && lo_peak > lo_min_v && period_s > 0.0
                     && now_s - cross_s < 2.0 * period_s;
        theta = lo_running ? 2.0 * pi * (now_s - cross_s) / period_s : 0.0;
        lo_last = lo;
        last_s = now_s;

        // gates on the LO with every return at VBIAS, else each gate fully on or off
        normal = (ret_on === 8'd0) && (ret_off === 8'd0);
        rf = RFP - RFN;
        if (normal) begin
            product_i = lo_running ? node_loss * core_i_gain * rf * 2.0 * $cos(2.0 * theta) : 0.0;
            product_q = lo_running ? node_loss * core_q_gain * rf * 2.0 * $cos(2.0 * theta - core_q_phase_deg * pi / 180.0) : 0.0;
        end else begin
            // gates 0 and 4 pass RF straight to the I path and gates 2 and 6 crossed, likewise 1, 5 and 3, 7 to Q
            path_i = 0.0;
            path_q = 0.0;
            for (k = 0; k < 8; k = k + 1) begin
                if (ret_on[k] === 1'b1) begin
                    if (k % 2 == 0)
                        path_i = path_i + ((k % 4 == 0) ? 1.0 : -1.0);
                    else
                        path_q = path_q + ((k % 4 == 1) ? 1.0 : -1.0);
                end
            end
            product_i = testmode_switch_gain * path_i * rf;
            product_q = testmode_switch_gain * path_q * rf;
        end

        // IF nodes
        node_i1 = node_i1 + node_alpha * (product_i - node_i1);
        node_i2 = node_i2 + node_alpha * (node_i1 - node_i2);
        node_q1 = node_q1 + node_alpha * (product_q - node_q1);
        node_q2 = node_q2 + node_alpha * (node_q1 - node_q2);
        // the pumped switches compress, and a switch held fully on does not
        mixer_i = normal ? mixer_vsat_i * $tanh(node_i2 / mixer_vsat_i) : node_i2;
        mixer_q = normal ? mixer_vsat_q * $tanh(node_q2 / mixer_vsat_q) : node_q2;

        // amplifiers, one pole each, then compression
        amp_i = amp_i + amp_i_alpha * (amp_i_gain * mixer_i - amp_i);
        amp_q = amp_q + amp_q_alpha * (amp_q_gain * mixer_q - amp_q);
        if_i = vsat_i * $tanh(amp_i / vsat_i);
        if_q = vsat_q * $tanh(amp_q / vsat_q);

        // The combiner's complex gains apply as re(g) x - im(g) y, where y is x through an all-pass
        // section (1 - s/w) / (1 + s/w) at 16 MHz, which is -j x there and never amplifies.
        if_i_lag = if_i_lag + shift_alpha * (if_i - if_i_lag);
        if_q_lag = if_q_lag + shift_alpha * (if_q - if_q_lag);
        if_out = combiner_i_re * if_i - combiner_i_im * (2.0 * if_i_lag - if_i)
               + combiner_q_re * if_q - combiner_q_im * (2.0 * if_q_lag - if_q)
               + core_offset_v;

        // outputs, and the test mux on the amplifier outputs or VBIAS
        powered = (VDD - VSS > vdd_min_v) && (IREF > iref_min_a);
        if (powered) begin
            IFP = core_output_cm_v + if_out / 2.0;
            IFN = core_output_cm_v - if_out / 2.0;
            case (mux_sel)
                5'b00001: TEST = core_output_cm_v + if_i / 2.0;
                5'b00010: TEST = core_output_cm_v - if_i / 2.0;
                5'b00100: TEST = core_output_cm_v + if_q / 2.0;
                5'b01000: TEST = core_output_cm_v - if_q / 2.0;
                5'b10000: TEST = core_vbias_v;
                default:  TEST = VSS;
            endcase
        end else begin
            IFP = VSS;
            IFN = VSS;
            TEST = VSS;
        end
    end

endmodule
