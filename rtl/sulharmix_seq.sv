`timescale 1ns/1ps

module sulharmix_seq (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       SEN,
    input  logic       SDI,
    output logic       SDO,
    output logic [7:0] ret_on,
    output logic [7:0] ret_off,
    output logic [4:0] mux_sel,
    output logic [4:0] gain_trim,
    output logic [4:0] phase_trim,
    output logic       sideband
);

    localparam logic [2:0] MUX_IFIP   = 3'd1;
    localparam logic [2:0] MUX_IFIN   = 3'd2;
    localparam logic [2:0] MUX_IFQP   = 3'd3;
    localparam logic [2:0] MUX_IFQN   = 3'd4;
    localparam logic [2:0] MUX_VBIAS  = 3'd5;
    localparam logic [2:0] MUX_ACTIVE = 3'd6;

    localparam logic [4:0] SEL_IFIP  = 5'b00001;
    localparam logic [4:0] SEL_IFIN  = 5'b00010;
    localparam logic [4:0] SEL_IFQP  = 5'b00100;
    localparam logic [4:0] SEL_IFQN  = 5'b01000;
    localparam logic [4:0] SEL_VBIAS = 5'b10000;

    localparam integer width = 20;

    logic [width - 1:0] shift;
    logic        sen_last;
    logic        test_en;
    logic [2:0]  mux;
    logic [3:0]  dwell;
    logic        observe;
    logic        stepping;
    logic [2:0]  state;
    logic [14:0] count;
    logic [14:0] count_last;
    logic        load;
    logic [1:0]  path;
    logic [4:0]  selected;

    // serial port, fields in shift order test_en, mux, dwell, observe, gain_trim, phase_trim, sideband
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            shift    <= '0;
            sen_last <= 1'b0;
        end else begin
            sen_last <= SEN;
            if (SEN)
                shift <= {shift[width - 2:0], SDI};
        end
    end

    assign SDO  = shift[width - 1];
    assign load = sen_last && !SEN;

    // the trims are signed steps about mid-scale, so the reset value of zero is no trim in the upper sideband
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            test_en    <= 1'b0;
            mux        <= '0;
            dwell      <= '0;
            observe    <= 1'b0;
            gain_trim  <= '0;
            phase_trim <= '0;
            sideband   <= 1'b0;
        end else if (load) begin
            {test_en, mux, dwell, observe, gain_trim, phase_trim, sideband} <= shift;
        end
    end

    // state counter, 2**dwell cycles a state
    // observe holds it in state 0, so MUX_ACTIVE shows IFIP there
    assign count_last = (15'd1 << dwell) - 15'd1;

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            state <= '0;
            count <= '0;
        end else if (load || !stepping) begin
            state <= '0;
            count <= '0;
        end else if (count == count_last) begin
            state <= state + 3'd1;
            count <= '0;
        end else begin
            count <= count + 15'd1;
        end
    end

    // returns and mux
    // gated with and-terms, not an if, so an unknown test_en shows as x in simulation
    assign stepping = test_en & ~observe;
    assign path     = state[1:0];
    assign ret_on   = {8{stepping}} & (8'd1 << state);
    assign ret_off  = {8{stepping}} & ~(8'd1 << state);
    assign mux_sel  = {5{test_en}} & selected;

    always_comb begin
        case (mux)
            MUX_IFIP:   selected = SEL_IFIP;
            MUX_IFIN:   selected = SEL_IFIN;
            MUX_IFQP:   selected = SEL_IFQP;
            MUX_IFQN:   selected = SEL_IFQN;
            MUX_VBIAS:  selected = SEL_VBIAS;
            MUX_ACTIVE:
                case (path)
                    2'd0:    selected = SEL_IFIP;
                    2'd1:    selected = SEL_IFQP;
                    2'd2:    selected = SEL_IFIN;
                    default: selected = SEL_IFQN;
                endcase
            default:    selected = '0;
        endcase
    end

endmodule
