`timescale 1ns/1ps

// MODEL_PARAMETERS comes from model_parameters.svh, which the model bench writes for each corner
`include "model_parameters.svh"

module model_tb;

    localparam real pi = 3.14159265358979;
    localparam real oscillator_hz = 1.22e9;
    localparam real lo_peak_v = 0.7;
    localparam real source_ohm = 50.0;

    real vdd = 1.8;
    real vss = 0.0;
    real iref = 20e-6;
    real lop, lon, rfp, rfn;
    wire real ifp, ifn, test;
    logic clk = 1'b0;
    logic rst_n;
    logic sen = 1'b0;
    logic sdi = 1'b0;
    wire logic sdo;

    string mode;
    string record;
    real rf_per_source;
    real tone_dbm;
    real source_v;
    real first_hz, second_hz, third_hz, fourth_hz, switch_ns, stop_ns;
    logic pairs;
    real t;
    integer file;

    sulharmix_model #(`MODEL_PARAMETERS) dut (
        .VDD(vdd), .VSS(vss), .LOP(lop), .LON(lon), .RFP(rfp), .RFN(rfn), .IREF(iref), .EN(1'b1),
        .IFP(ifp), .IFN(ifn), .TEST(test),
        .CLK(clk), .RST_N(rst_n), .SEN(sen), .SDI(sdi), .SDO(sdo)
    );

    initial begin
        if (!$value$plusargs("mode=%s", mode) || !$value$plusargs("record=%s", record)
                || !$value$plusargs("rf_per_source=%f", rf_per_source)
                || !$value$plusargs("tone_dbm=%f", tone_dbm)) begin
            $display("error: +mode, +record, +rf_per_source and +tone_dbm are needed");
            $finish;
        end

        // open-circuit source amplitude for the available power of one tone
        source_v = $sqrt(8.0 * source_ohm * 1e-3 * 10.0 ** (tone_dbm / 10.0));

        // irr: wanted tone, then the image from 450 ns, as in the chain bench
        // twotone: tones 15 and 17 MHz above twice the LO
        // channel: tones 14 and 18 MHz above twice the LO, then their images from 700 ns
        pairs = 1'b0;
        if (mode == "irr") begin
            first_hz = 2.456e9;
            second_hz = 2.424e9;
            switch_ns = 450.0;
            stop_ns = 800.0;
        end else if (mode == "twotone") begin
            first_hz = 2.455e9;
            second_hz = 2.457e9;
            switch_ns = -1.0;
            stop_ns = 1200.0;
        end else if (mode == "channel") begin
            pairs = 1'b1;
            first_hz = 2.454e9;
            second_hz = 2.458e9;
            third_hz = 2.426e9;
            fourth_hz = 2.422e9;
            switch_ns = 700.0;
            stop_ns = 1300.0;
        end else begin
            $display("error: no mode %s", mode);
            $finish;
        end

        file = $fopen(record, "w");
        $fdisplay(file, "time ifp ifn ifi ifq");
        // reset edge, normal operation after it
        #0.1 rst_n = 1'b0;
        #1 rst_n = 1'b1;
        #(stop_ns) $fclose(file);
        $finish;
    end

    // sources
    always #0.01 begin
        t = $realtime * 1e-9;
        lop = lo_peak_v * $sin(2.0 * pi * oscillator_hz * t);
        lon = -lop;
        if (pairs && $realtime < switch_ns)
            rfp = 0.5 * rf_per_source * source_v * ($sin(2.0 * pi * first_hz * t) + $sin(2.0 * pi * second_hz * t));
        else if (pairs)
            rfp = 0.5 * rf_per_source * source_v * ($sin(2.0 * pi * third_hz * t) + $sin(2.0 * pi * fourth_hz * t));
        else if (switch_ns > 0.0)
            rfp = 0.5 * rf_per_source * source_v * $sin(2.0 * pi * ($realtime < switch_ns ? first_hz : second_hz) * t);
        else
            rfp = 0.5 * rf_per_source * source_v * ($sin(2.0 * pi * first_hz * t) + $sin(2.0 * pi * second_hz * t));
        rfn = -rfp;
    end

    // record
    always #0.5 begin
        if (file)
            $fdisplay(file, "%.6e %.9e %.9e %.9e %.9e", $realtime * 1e-9, ifp, ifn, dut.if_i, dut.if_q);
    end

endmodule
