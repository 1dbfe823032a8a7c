`timescale 1ns/1ps

// The model bench (benches/model.tcl) sets each parameter from the block bench that it is named
// after. The defaults are that bench's figures at tt with the core extracted.
module sulharmix_model #(
    // core bench: mixer output over the RF pins at 16 MHz with the wanted tone, Q against I
    parameter real core_i_gain = 0.41142,
    parameter real core_q_gain = 0.41258,
    parameter real core_q_phase_deg = 88.263,
    // core bench: mixer output at 1 dB compression, from its gain at -15 dBm against -30 dBm
    parameter real core_i_op1db_v = 0.069032,
    parameter real core_q_op1db_v = 0.069448,
    // core bench: IF output offset and common mode, and VBIAS
    parameter real core_offset_v = -6.1371e-6,
    parameter real core_output_cm_v = 0.586,
    parameter real core_vbias_v = 1.1277,
    // model_blocks bench: each amplifier from the mixer node, fitted over 1 to 40 MHz as a DC gain, two real
    // zeros (negative in the right half plane), two real poles and a pole pair, and its output at 1 dB compression
    parameter real ifamp_i_dc_gain = -0.0064562,
    parameter real ifamp_i_zero1_hz = -4316.3,
    parameter real ifamp_i_zero2_hz = 1.3495e8,
    parameter real ifamp_i_pole1_hz = 6.0072e6,
    parameter real ifamp_i_pole2_hz = 2.1048e7,
    parameter real ifamp_i_pair_hz = 2.1857e8,
    parameter real ifamp_i_pair_q = 0.75581,
    parameter real ifamp_q_dc_gain = -0.0064152,
    parameter real ifamp_q_zero1_hz = -4289.1,
    parameter real ifamp_q_zero2_hz = 1.4036e8,
    parameter real ifamp_q_pole1_hz = 6.0079e6,
    parameter real ifamp_q_pole2_hz = 2.1057e7,
    parameter real ifamp_q_pair_hz = 2.1925e8,
    parameter real ifamp_q_pair_q = 0.78729,
    parameter real ifamp_i_op1db_v = 0.70473,
    parameter real ifamp_q_op1db_v = 0.70658,
    // model_blocks bench: the combiner's resistors and capacitors, as named in its schematic, fitted to its
    // response from each input alone into the IF load
    parameter real combiner_r10_ohm = 2015.3,
    parameter real combiner_r11_ohm = 2033.9,
    parameter real combiner_r12_ohm = 2015.3,
    parameter real combiner_r13_ohm = 2033.9,
    parameter real combiner_c10_f = 4.0248e-12,
    parameter real combiner_c11_f = 3.9686e-12,
    parameter real combiner_c12_f = 4.0248e-12,
    parameter real combiner_c13_f = 3.9686e-12,
    parameter real combiner_r20_ohm = 3993.6,
    parameter real combiner_r21_ohm = 4022.5,
    parameter real combiner_r22_ohm = 3993.6,
    parameter real combiner_r23_ohm = 4022.5,
    parameter real combiner_c20_f = 3.0463e-12,
    parameter real combiner_c21_f = 3.0503e-12,
    parameter real combiner_c22_f = 3.0463e-12,
    parameter real combiner_c23_f = 3.0503e-12,
    parameter real combiner_rd_ohm = 10000,
    parameter real combiner_cd_f = 1e-12,
    // channel deck of the model bench: mixer node over the RF pins at 1 MHz with one gate fully on and the
    // LO at rest, the mean over the eight test states
    parameter real testmode_switch_gain = 0.9896,
    // trim deck, on the trim_steps circuit: the Q path's gain per gain code and per phase code (dB), and its
    // phase against I at 16 MHz per phase code and per gain code (degrees, negative where Q is delayed)
    parameter real trim_gain_step_db = 0.035549,
    parameter real trim_phase_gain_db = -0.021035,
    parameter real trim_phase_step_deg = -0.29847,
    parameter real trim_gain_phase_deg = -0.015221,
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
    input  logic EN,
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
    logic [4:0] gain_trim;
    logic [4:0] phase_trim;
    logic       sideband;

    sulharmix_seq sequencer (
        .CLK(CLK), .RST_N(RST_N), .SEN(SEN), .SDI(SDI), .SDO(SDO),
        .ret_on(ret_on), .ret_off(ret_off), .mux_sel(mux_sel),
        .gain_trim(gain_trim), .phase_trim(phase_trim), .sideband(sideband)
    );

    // Wake-up is one pole at the DC-blocked input's time constant (20 kohm against 30 pF), the
    // slowest path of the IP. The model starts awake, as the transistor benches start from their
    // operating point, and EN low pulls the outputs to VSS at once.
    localparam real wake_s = 0.6e-6;
    localparam real wake_alpha = 1.0 - $exp(-step_s / wake_s);
    real awake;

    // one-pole coefficient of the IF nodes
    localparam real node_alpha = 1.0 - $exp(-2.0 * pi * node_pole_hz * step_s);

    localparam real vsat_i = ifamp_i_op1db_v / tanh_op1db;
    localparam real vsat_q = ifamp_q_op1db_v / tanh_op1db;
    localparam real mixer_vsat_i = core_i_op1db_v / tanh_op1db;
    localparam real mixer_vsat_q = core_q_op1db_v / tanh_op1db;

    // IF load of the specification, with the wire at each output
    localparam real load_ohm = 10e3;
    localparam real load_f = 1e-12;
    localparam real wire_f = 30e-15;

    // LO phase from its rising zero crossings
    real lo, lo_last, lo_peak, lo_peak_running;
    real cross_s, period_s, now_s, last_s;
    integer crossings;
    logic lo_running;
    real theta;

    // mixer and IF nodes
    real rf, product_i, product_q;
    real node_i1, node_i2, node_q1, node_q2;
    real mixer_i, mixer_q;
    real path_i, path_q;
    logic normal, powered, lower;
    integer k;

    // Each amplifier is a first-order section (zero1, pole1), a second-order section (zero2, pair) and an
    // all-pole first-order section (pole2), each stepped by the trapezoidal rule, which is the bilinear
    // transform s = (2 / step_s) (1 - 1/z) / (1 + 1/z).
    // Icarus steps scalars about ten times faster than array elements, so every state and coefficient
    // read in the time step is a scalar of its own.
    real first_b0_i, first_b1_i, first_a1_i, first_in_i, first_out_i;
    real first_b0_q, first_b1_q, first_a1_q, first_in_q, first_out_q;
    real second_b0_i, second_b1_i, second_b2_i, second_a1_i, second_a2_i;
    real second_b0_q, second_b1_q, second_b2_q, second_a1_q, second_a2_q;
    real second_in1_i, second_in2_i, second_out1_i, second_out2_i;
    real second_in1_q, second_in2_q, second_out1_q, second_out2_q;
    real third_b0_i, third_a1_i, third_in_i, third_out_i;
    real third_b0_q, third_a1_q, third_in_q, third_out_q;
    real amp_in_i, amp_in_q, first_now_i, first_now_q, second_now_i, second_now_q, third_now_i, third_now_q;
    real if_i, if_q, if_i_last, if_q_last, if_out;

    // The Q trim is the switched capacitor across the Q amplifier's Rf, whose pole moves with the code,
    // and a gain factor. The section is the ratio of the feedback at a code to that at code zero, where
    // the amplifier is fitted:
    //   lag = trim_lag_mid_deg - phase_code * trim_phase_step_deg - gain_code * trim_gain_phase_deg
    //   tau = tan(lag) / w_if
    //   H(s) = g (1 + s tau_mid) / (1 + s tau)
    //   g = 10^((gain_code * trim_gain_step_db + phase_code * trim_phase_gain_db) / 20) cos(lag_mid) / cos(lag)
    // so at 16 MHz the Q path moves by exactly the parameters' steps. The mid-scale lag shapes the section
    // away from 16 MHz only. It must exceed the lag that any code removes, so the pole stays finite, and
    // 8 degrees (a pole near 114 MHz) is twice the lag that the planned range of about 4 degrees removes.
    localparam real trim_lag_mid_deg = 8.0;
    localparam real trim_lag_span_deg = 16.0 * ((trim_phase_step_deg < 0.0) ? -trim_phase_step_deg : trim_phase_step_deg)
                                      + 16.0 * ((trim_gain_phase_deg < 0.0) ? -trim_gain_phase_deg : trim_gain_phase_deg);
    localparam real omega_if = 2.0 * pi * intermediate_hz;

    logic [4:0] gain_trim_last, phase_trim_last;
    logic trim_active;
    real trim_b0, trim_b1, trim_a1, trim_in_q, trim_out_q, trimmed_q;

    // an unknown code, before the first reset, counts as zero
    task automatic trim_section(input logic [4:0] gain_code, input logic [4:0] phase_code);
        real lag, lag_mid, tau, tau_mid, gain, k;
        integer gain_steps, phase_steps;
        gain_steps = $isunknown(gain_code) ? 0 : $signed(gain_code);
        phase_steps = $isunknown(phase_code) ? 0 : $signed(phase_code);
        trim_active = (gain_steps != 0) || (phase_steps != 0);

        lag_mid = trim_lag_mid_deg * pi / 180.0;
        lag = (trim_lag_mid_deg - phase_steps * trim_phase_step_deg - gain_steps * trim_gain_phase_deg) * pi / 180.0;
        tau_mid = $tan(lag_mid) / omega_if;
        tau = $tan(lag) / omega_if;
        gain = 10.0 ** ((gain_steps * trim_gain_step_db + phase_steps * trim_phase_gain_db) / 20.0)
             * $cos(lag_mid) / $cos(lag);

        // bilinear transform prewarped to 16 MHz
        k = omega_if / $tan(omega_if * step_s / 2.0);
        trim_b0 = gain * (1.0 + k * tau_mid) / (1.0 + k * tau);
        trim_b1 = gain * (1.0 - k * tau_mid) / (1.0 + k * tau);
        trim_a1 = (1.0 - k * tau) / (1.0 + k * tau);
    endtask

    task automatic amplifier_sections(input real dc_gain, input real zero1_hz, input real zero2_hz,
                                      input real pole1_hz, input real pole2_hz, input real pair_hz, input real pair_q,
                                      output real first_b0, output real first_b1, output real first_a1,
                                      output real second_b0, output real second_b1, output real second_b2,
                                      output real second_a1, output real second_a2,
                                      output real third_b0, output real third_a1);
        real k_s, z1, z2, p1, p2, pc, norm;
        k_s = 2.0 / step_s;
        z1 = k_s / (2.0 * pi * zero1_hz);
        z2 = k_s / (2.0 * pi * zero2_hz);
        p1 = k_s / (2.0 * pi * pole1_hz);
        p2 = k_s / (2.0 * pi * pole2_hz);
        pc = k_s / (2.0 * pi * pair_hz);

        // dc_gain (1 + s / wz1) / (1 + s / wp1)
        norm = 1.0 + p1;
        first_b0 = dc_gain * (1.0 + z1) / norm;
        first_b1 = dc_gain * (1.0 - z1) / norm;
        first_a1 = (1.0 - p1) / norm;

        // (1 + s / wz2) / (1 + s / (q wc) + s^2 / wc^2)
        norm = 1.0 + pc / pair_q + pc ** 2;
        second_b0 = (1.0 + z2) / norm;
        second_b1 = 2.0 / norm;
        second_b2 = (1.0 - z2) / norm;
        second_a1 = (2.0 - 2.0 * pc ** 2) / norm;
        second_a2 = (1.0 - pc / pair_q + pc ** 2) / norm;

        // 1 / (1 + s / wp2), whose two input taps are equal
        third_b0 = 1.0 / (1.0 + p2);
        third_a1 = (1.0 - p2) / (1.0 + p2);
    endtask

`define SULHARMIX_AMPLIFIER(p) \
    first_now_``p = first_b0_``p * amp_in_``p + first_b1_``p * first_in_``p - first_a1_``p * first_out_``p; \
    first_in_``p = amp_in_``p; \
    first_out_``p = first_now_``p; \
    second_now_``p = second_b0_``p * first_now_``p + second_b1_``p * second_in1_``p + second_b2_``p * second_in2_``p \
                   - second_a1_``p * second_out1_``p - second_a2_``p * second_out2_``p; \
    second_in2_``p = second_in1_``p; \
    second_in1_``p = first_now_``p; \
    second_out2_``p = second_out1_``p; \
    second_out1_``p = second_now_``p; \
    third_now_``p = third_b0_``p * (second_now_``p + third_in_``p) - third_a1_``p * third_out_``p; \
    third_in_``p = second_now_``p; \
    third_out_``p = third_now_``p;

    // the amplifier's response at a frequency, from its poles and zeros
    task automatic ifamp_response(input integer path, input real hz, output real re, output real im);
        real gain, zero1, zero2, pole1, pole2, pair, q, w, num_re, num_im, real_re, real_im, pair_re, pair_im;
        real den_re, den_im, part_re, part_im;
        gain = path ? ifamp_q_dc_gain : ifamp_i_dc_gain;
        zero1 = path ? ifamp_q_zero1_hz : ifamp_i_zero1_hz;
        zero2 = path ? ifamp_q_zero2_hz : ifamp_i_zero2_hz;
        pole1 = path ? ifamp_q_pole1_hz : ifamp_i_pole1_hz;
        pole2 = path ? ifamp_q_pole2_hz : ifamp_i_pole2_hz;
        pair = path ? ifamp_q_pair_hz : ifamp_i_pair_hz;
        q = path ? ifamp_q_pair_q : ifamp_i_pair_q;
        // (1 + j f / z1) (1 + j f / z2) over (1 + j f / p1) (1 + j f / p2) (1 - (f / fc)^2 + j f / (q fc))
        num_re = 1.0 - hz ** 2 / (zero1 * zero2);
        num_im = hz / zero1 + hz / zero2;
        real_re = 1.0 - hz ** 2 / (pole1 * pole2);
        real_im = hz / pole1 + hz / pole2;
        pair_re = 1.0 - (hz / pair) ** 2;
        pair_im = hz / (q * pair);
        den_re = real_re * pair_re - real_im * pair_im;
        den_im = real_re * pair_im + real_im * pair_re;
        w = den_re ** 2 + den_im ** 2;
        part_re = (num_re * den_re + num_im * den_im) / w;
        part_im = (num_im * den_re - num_re * den_im) / w;
        re = gain * part_re;
        im = gain * part_im;
    endtask

    // The combiner is its two polyphase stages on nodes 0 to 7 (A0..A3, then OP, B1, ON and B3 as in its
    // schematic), driven at 8 to 11 (IIP, IQP, IIN, IQN). Resistor Rsk feeds node k of stage s from node k
    // before it, and capacitor Csk from node k - 1, as in the schematic. C dv/dt + G v = 0 over all twelve nodes, and
    // the trapezoidal rule gives the step v' = step_v v + step_now u' + step_last u for the eight inner nodes.
    // The inputs are +-if_i / 2 and +-if_q / 2, so step_now and step_last fold into an I and a Q column each.
    localparam integer inner = 8;
    localparam integer nodes = 12;
    localparam integer ground = -1;
    localparam integer out_p = 4;
    localparam integer out_n = 6;
    real conductance [0:nodes * nodes - 1];
    real capacitance [0:nodes * nodes - 1];
    real step_v [0:inner * inner - 1];
    real step_now [0:inner * 2 - 1];
    real step_last [0:inner * 2 - 1];

    real node0, node1, node2, node3, node4, node5, node6, node7;
    real next0, next1, next2, next3, next4, next5, next6, next7;
    real step00, step01, step02, step03, step04, step05, step06, step07;
    real step10, step11, step12, step13, step14, step15, step16, step17;
    real step20, step21, step22, step23, step24, step25, step26, step27;
    real step30, step31, step32, step33, step34, step35, step36, step37;
    real step40, step41, step42, step43, step44, step45, step46, step47;
    real step50, step51, step52, step53, step54, step55, step56, step57;
    real step60, step61, step62, step63, step64, step65, step66, step67;
    real step70, step71, step72, step73, step74, step75, step76, step77;
    real now0_i, now1_i, now2_i, now3_i, now4_i, now5_i, now6_i, now7_i;
    real now0_q, now1_q, now2_q, now3_q, now4_q, now5_q, now6_q, now7_q;
    real last0_i, last1_i, last2_i, last3_i, last4_i, last5_i, last6_i, last7_i;
    real last0_q, last1_q, last2_q, last3_q, last4_q, last5_q, last6_q, last7_q;

`define SULHARMIX_LOAD_ROW(k) \
    step``k``0 = step_v[k * inner + 0]; step``k``1 = step_v[k * inner + 1]; \
    step``k``2 = step_v[k * inner + 2]; step``k``3 = step_v[k * inner + 3]; \
    step``k``4 = step_v[k * inner + 4]; step``k``5 = step_v[k * inner + 5]; \
    step``k``6 = step_v[k * inner + 6]; step``k``7 = step_v[k * inner + 7]; \
    now``k``_i = step_now[k * 2]; now``k``_q = step_now[k * 2 + 1]; \
    last``k``_i = step_last[k * 2]; last``k``_q = step_last[k * 2 + 1];

`define SULHARMIX_STEP_ROW(k) \
    next``k = step``k``0 * node0 + step``k``1 * node1 + step``k``2 * node2 + step``k``3 * node3 \
            + step``k``4 * node4 + step``k``5 * node5 + step``k``6 * node6 + step``k``7 * node7 \
            + now``k``_i * if_i + now``k``_q * if_q + last``k``_i * if_i_last + last``k``_q * if_q_last;

    task automatic stamp(input integer a, input integer b, input real siemens, input real farads);
        conductance[a * nodes + a] += siemens;
        capacitance[a * nodes + a] += farads;
        if (b != ground) begin
            conductance[b * nodes + b] += siemens;
            capacitance[b * nodes + b] += farads;
            conductance[a * nodes + b] -= siemens;
            conductance[b * nodes + a] -= siemens;
            capacitance[a * nodes + b] -= farads;
            capacitance[b * nodes + a] -= farads;
        end
    endtask

    task automatic combiner_network();
        real r1 [0:3], c1 [0:3], r2 [0:3], c2 [0:3];
        real left [0:inner * inner - 1];
        real inverse [0:inner * inner - 1];
        real pivot, factor, sum, now, last, sign;
        integer row, column, j, n;

        r1[0] = combiner_r10_ohm; r1[1] = combiner_r11_ohm; r1[2] = combiner_r12_ohm; r1[3] = combiner_r13_ohm;
        c1[0] = combiner_c10_f; c1[1] = combiner_c11_f; c1[2] = combiner_c12_f; c1[3] = combiner_c13_f;
        r2[0] = combiner_r20_ohm; r2[1] = combiner_r21_ohm; r2[2] = combiner_r22_ohm; r2[3] = combiner_r23_ohm;
        c2[0] = combiner_c20_f; c2[1] = combiner_c21_f; c2[2] = combiner_c22_f; c2[3] = combiner_c23_f;
        for (n = 0; n < nodes * nodes; n = n + 1) begin
            conductance[n] = 0.0;
            capacitance[n] = 0.0;
        end
        for (n = 0; n < inner * 2; n = n + 1) begin
            step_now[n] = 0.0;
            step_last[n] = 0.0;
        end

        // stages, the B1-B3 load, the IF load and its wire
        for (n = 0; n < 4; n = n + 1) begin
            stamp(n, inner + n, 1.0 / r1[n], 0.0);
            stamp(n, inner + (n + 3) % 4, 0.0, c1[n]);
            stamp(4 + n, n, 1.0 / r2[n], 0.0);
            stamp(4 + n, (n + 3) % 4, 0.0, c2[n]);
        end
        stamp(5, 7, 1.0 / combiner_rd_ohm, combiner_cd_f);
        stamp(out_p, out_n, 1.0 / load_ohm, load_f);
        stamp(out_p, ground, 0.0, wire_f);
        stamp(out_n, ground, 0.0, wire_f);

        // invert C / h + G / 2 over the inner nodes by Gauss-Jordan elimination
        for (row = 0; row < inner; row = row + 1)
            for (column = 0; column < inner; column = column + 1) begin
                left[row * inner + column] = capacitance[row * nodes + column] / step_s
                                           + conductance[row * nodes + column] / 2.0;
                inverse[row * inner + column] = (row == column) ? 1.0 : 0.0;
            end
        for (j = 0; j < inner; j = j + 1) begin
            pivot = left[j * inner + j];
            if (!(pivot > 0.0))
                $fatal(1, "sulharmix_model: combiner network singular at node %0d", j);
            for (column = 0; column < inner; column = column + 1) begin
                left[j * inner + column] /= pivot;
                inverse[j * inner + column] /= pivot;
            end
            for (row = 0; row < inner; row = row + 1)
                if (row != j) begin
                    factor = left[row * inner + j];
                    for (column = 0; column < inner; column = column + 1) begin
                        left[row * inner + column] -= factor * left[j * inner + column];
                        inverse[row * inner + column] -= factor * inverse[j * inner + column];
                    end
                end
        end

        // step matrices
        for (row = 0; row < inner; row = row + 1) begin
            for (column = 0; column < inner; column = column + 1) begin
                sum = 0.0;
                for (j = 0; j < inner; j = j + 1)
                    sum += inverse[row * inner + j]
                         * (capacitance[j * nodes + column] / step_s - conductance[j * nodes + column] / 2.0);
                step_v[row * inner + column] = sum;
            end
            for (column = 0; column < 4; column = column + 1) begin
                now = 0.0;
                last = 0.0;
                for (j = 0; j < inner; j = j + 1) begin
                    now -= inverse[row * inner + j]
                         * (capacitance[j * nodes + inner + column] / step_s + conductance[j * nodes + inner + column] / 2.0);
                    last += inverse[row * inner + j]
                          * (capacitance[j * nodes + inner + column] / step_s - conductance[j * nodes + inner + column] / 2.0);
                end
                // inputs 0 and 2 carry +-if_i / 2, inputs 1 and 3 carry +-if_q / 2
                sign = (column < 2) ? 0.5 : -0.5;
                step_now[row * 2 + column % 2] += sign * now;
                step_last[row * 2 + column % 2] += sign * last;
            end
        end
    endtask

    initial begin
        lo_last = 0.0;
        lo_peak = 0.0;
        lo_peak_running = 0.0;
        cross_s = 0.0;
        period_s = 0.0;
        last_s = 0.0;
        crossings = 0;
        node_i1 = 0.0; node_i2 = 0.0; node_q1 = 0.0; node_q2 = 0.0;

        if (!(ifamp_i_pole1_hz > 0.0 && ifamp_i_pole2_hz > 0.0 && ifamp_i_pair_hz > 0.0 && ifamp_i_pair_q > 0.0
              && ifamp_q_pole1_hz > 0.0 && ifamp_q_pole2_hz > 0.0 && ifamp_q_pair_hz > 0.0 && ifamp_q_pair_q > 0.0))
            $fatal(1, "sulharmix_model: an amplifier pole is not in the left half plane");
        amplifier_sections(ifamp_i_dc_gain, ifamp_i_zero1_hz, ifamp_i_zero2_hz, ifamp_i_pole1_hz, ifamp_i_pole2_hz,
                           ifamp_i_pair_hz, ifamp_i_pair_q, first_b0_i, first_b1_i, first_a1_i,
                           second_b0_i, second_b1_i, second_b2_i, second_a1_i, second_a2_i, third_b0_i, third_a1_i);
        amplifier_sections(ifamp_q_dc_gain, ifamp_q_zero1_hz, ifamp_q_zero2_hz, ifamp_q_pole1_hz, ifamp_q_pole2_hz,
                           ifamp_q_pair_hz, ifamp_q_pair_q, first_b0_q, first_b1_q, first_a1_q,
                           second_b0_q, second_b1_q, second_b2_q, second_a1_q, second_a2_q, third_b0_q, third_a1_q);
        first_in_i = 0.0; first_out_i = 0.0; second_in1_i = 0.0; second_in2_i = 0.0; second_out1_i = 0.0; second_out2_i = 0.0;
        first_in_q = 0.0; first_out_q = 0.0; second_in1_q = 0.0; second_in2_q = 0.0; second_out1_q = 0.0; second_out2_q = 0.0;
        third_in_i = 0.0; third_out_i = 0.0; third_in_q = 0.0; third_out_q = 0.0;

        if (trim_lag_span_deg >= trim_lag_mid_deg || trim_lag_mid_deg + trim_lag_span_deg >= 90.0)
            $fatal(1, "sulharmix_model: trim steps span %f degrees against a mid-scale lag of %f", trim_lag_span_deg,
                   trim_lag_mid_deg);
        gain_trim_last = '0;
        phase_trim_last = '0;
        trim_section(gain_trim_last, phase_trim_last);
        trim_in_q = 0.0;
        trim_out_q = 0.0;

        combiner_network();
        `SULHARMIX_LOAD_ROW(0)
        `SULHARMIX_LOAD_ROW(1)
        `SULHARMIX_LOAD_ROW(2)
        `SULHARMIX_LOAD_ROW(3)
        `SULHARMIX_LOAD_ROW(4)
        `SULHARMIX_LOAD_ROW(5)
        `SULHARMIX_LOAD_ROW(6)
        `SULHARMIX_LOAD_ROW(7)
        node0 = 0.0; node1 = 0.0; node2 = 0.0; node3 = 0.0; node4 = 0.0; node5 = 0.0; node6 = 0.0; node7 = 0.0;
        if_i_last = 0.0;
        if_q_last = 0.0;

        awake = 1.0;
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

        // amplifiers, then compression
        // the sideband switches cross the Q input ahead of its amplifier, so TEST sees the sign too
        lower = (sideband === 1'b1);
        amp_in_i = mixer_i;
        amp_in_q = lower ? -mixer_q : mixer_q;
        `SULHARMIX_AMPLIFIER(i)
        `SULHARMIX_AMPLIFIER(q)

        // Q trim, bypassed at code zero so the fitted amplifier stands alone there
        if (gain_trim !== gain_trim_last || phase_trim !== phase_trim_last) begin
            trim_section(gain_trim, phase_trim);
            gain_trim_last = gain_trim;
            phase_trim_last = phase_trim;
        end
        if (trim_active)
            trimmed_q = trim_b0 * third_now_q + trim_b1 * trim_in_q - trim_a1 * trim_out_q;
        else
            trimmed_q = third_now_q;
        trim_in_q = third_now_q;
        trim_out_q = trimmed_q;

        if_i = vsat_i * $tanh(third_now_i / vsat_i);
        if_q = vsat_q * $tanh(trimmed_q / vsat_q);

        // combiner
        `SULHARMIX_STEP_ROW(0)
        `SULHARMIX_STEP_ROW(1)
        `SULHARMIX_STEP_ROW(2)
        `SULHARMIX_STEP_ROW(3)
        `SULHARMIX_STEP_ROW(4)
        `SULHARMIX_STEP_ROW(5)
        `SULHARMIX_STEP_ROW(6)
        `SULHARMIX_STEP_ROW(7)
        node0 = next0; node1 = next1; node2 = next2; node3 = next3;
        node4 = next4; node5 = next5; node6 = next6; node7 = next7;
        if_i_last = if_i;
        if_q_last = if_q;
        // OP - ON
        if_out = node4 - node6 + core_offset_v;

        // outputs, and the test mux on the amplifier outputs or VBIAS
        powered = (VDD - VSS > vdd_min_v) && (IREF > iref_min_a) && (EN === 1'b1);
        if (powered) begin
            awake = awake + wake_alpha * (1.0 - awake);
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
            if (awake < 1.0) begin
                IFP = VSS + awake * (IFP - VSS);
                IFN = VSS + awake * (IFN - VSS);
                TEST = VSS + awake * (TEST - VSS);
            end
        end else begin
            awake = 0.0;
            IFP = VSS;
            IFN = VSS;
            TEST = VSS;
        end
    end

endmodule
