module selector (
    input  logic clk,
    input  logic rst_n,
    input  logic full1,
    input  logic full2,
    input  logic res1,
    input  logic res2,
    input  logic trn,
    input  logic trp,
    output logic en_n,
    output logic en_p,
    output logic fw,
    output logic fast
);

    // freewheel state, one half per clock edge
    // fw_q is decoded from two flip-flops so that exactly one of them toggles when it
    // changes, and the outputs cannot glitch at an edge. Every register resets to 0
    // and fast_q is kept inverted, so that the flip-flops need no set input.
    logic fw_q_rise, fw_q_fall, fw_q;
    logic fast_q_n, fast_q;
    logic enter;

    assign fw_q   = ~(fw_q_rise ^ fw_q_fall);
    assign fast_q = ~fast_q_n;
    assign enter  = fast_q ? (full1 & full2) : (res1 & res2);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) fw_q_rise <= 1'b0;
        else        fw_q_rise <= ~(fw_q ? full2 : enter) ^ fw_q_fall;
    end

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) fw_q_fall <= 1'b0;
        else        fw_q_fall <= ~(fw_q ? full1 : enter) ^ fw_q_rise;
    end

    // freewheel in the first half of each cycle
    logic fw_seen_q;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) fw_seen_q <= 1'b0;
        else        fw_seen_q <= fw_q;
    end

    // interval length in cycles, saturating at 3
    // A cycle counts as freewheel when fw_q is high in either half, so an interval is
    // measured to within half a cycle and one that lasts half a cycle is still seen.
    logic [1:0] length_q;
    logic       short_q;
    logic       active;

    assign active = fw_seen_q | fw_q;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            length_q <= 2'd0;
            short_q  <= 1'b0;
            fast_q_n <= 1'b0;
        end else if (active) begin
            if (length_q != 2'd3) length_q <= length_q + 2'd1;
            else                  fast_q_n <= 1'b0;
        end else if (length_q != 2'd0) begin
            length_q <= 2'd0;
            if (length_q == 2'd1) begin
                short_q <= ~short_q;
                if (short_q) fast_q_n <= 1'b1;
            end else begin
                short_q <= 1'b0;
            end
        end
    end

    // outputs
    // While en_n equals en_p the guard terms are covered by fw_q | stop, so synthesis
    // drops trn and trp. They become live once each diode gets its own enable.
    logic stop, hold_n, hold_p;

    assign stop   = fast_q & full1 & full2;
    assign hold_n = ~rst_n | fw_q | stop;
    assign hold_p = hold_n;

    assign en_n = ~hold_n;
    assign en_p = ~hold_p;
    assign fw   = rst_n & (fw_q | stop | (trn & hold_n) | (trp & hold_p));
    assign fast = rst_n & fast_q;

endmodule
