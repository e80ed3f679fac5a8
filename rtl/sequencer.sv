module sequencer #(
    parameter int BIAS_CYCLES = 1,
    parameter int SETTLE_CYCLES = 1
) (
    input  logic clk,
    input  logic pd,
    input  logic gain1,
    input  logic gain0,
    output logic bias_en,
    output logic clk_en,
    output logic cmfb_rst,
    output logic ready,
    output logic fb1,
    output logic fb23
);

    // Gray sequence, so that each output is one state bit and never glitches
    localparam logic [2:0] OFF    = 3'b000;
    localparam logic [2:0] BIAS   = 3'b001;
    localparam logic [2:0] RESET  = 3'b011;
    localparam logic [2:0] SETTLE = 3'b111;
    localparam logic [2:0] READY  = 3'b110;

    localparam int COUNT_MAX = (BIAS_CYCLES > SETTLE_CYCLES) ? BIAS_CYCLES : SETTLE_CYCLES;
    localparam int COUNT_WIDTH = (COUNT_MAX > 2) ? $clog2(COUNT_MAX) : 1;

    logic [1:0] release_sync;
    logic gated_clk;
    (* fsm_encoding = "none" *) logic [2:0] state;
    logic [2:0] next_state;
    logic [COUNT_WIDTH-1:0] count;
    logic [COUNT_WIDTH-1:0] next_count;

    assign bias_en = ~pd;
    assign clk_en = state[1];
    assign cmfb_rst = ~state[2];

    // release synchroniser, the only flops clocked in power-down
    always_ff @(posedge clk or posedge pd) begin
        if (pd) release_sync <= 2'b00;
        else release_sync <= {release_sync[0], 1'b1};
    end

    sg13g2_lgcp_1 clock_gate (.GCLK(gated_clk), .CLK(clk), .GATE(release_sync[1]));

    // wake-up sequence
    always_comb begin
        next_state = state;
        next_count = '0;
        case (state)
            OFF: next_state = BIAS;
            BIAS:
                if (count == COUNT_WIDTH'(BIAS_CYCLES - 1)) next_state = RESET;
                else next_count = count + 1'b1;
            RESET: next_state = SETTLE;
            SETTLE:
                if (count == COUNT_WIDTH'(SETTLE_CYCLES - 1)) next_state = READY;
                else next_count = count + 1'b1;
            READY: next_state = READY;
            default: next_state = OFF;
        endcase
    end

    always_ff @(posedge gated_clk or posedge pd) begin
        if (pd) begin
            state <= OFF;
            count <= '0;
        end else begin
            state <= next_state;
            count <= next_count;
        end
    end

    // Hold gain, loaded at the start of each sample phase. The register keeps
    // the decoded flip enables rather than GAIN itself, so that FB1 and FB23
    // come straight from flops and never glitch into the sampling network.
    always_ff @(posedge gated_clk or posedge pd) begin
        if (pd) begin
            fb1 <= 1'b1;
            fb23 <= 1'b1;
        end else begin
            fb1 <= ~gain1;
            fb23 <= ~gain1 & ~gain0;
        end
    end

    // ready rises at a falling edge, the start of a hold
    always_ff @(negedge gated_clk or posedge pd) begin
        if (pd) ready <= 1'b0;
        else if (state == READY) ready <= 1'b1;
    end

endmodule
