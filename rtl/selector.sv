module selector (
    input  logic clk,
    input  logic rst_n,
    input  logic full1,
    input  logic full2,
    output logic en_n,
    output logic en_p,
    output logic fw,
    output logic fast
);

    // freewheel state, one half per clock edge
    // fw_q is decoded from two flip-flops so that exactly one of them toggles when it
    // changes, and the outputs cannot glitch at an edge. Both reset to 0, which reads
    // as freewheel, so the rectifier leaves reset with the coil shorted.
    logic fw_q_rise, fw_q_fall, fw_q;
    logic both_full;

    assign fw_q      = ~(fw_q_rise ^ fw_q_fall);
    assign both_full = full1 & full2;

    // settling after reset
    // Freewheel is held for three rising edges after reset, so that a coil left
    // running by the passive start has decayed to its freewheel current before the
    // first pulse.
    logic ready_q1, ready_q2, ready_q3;
    logic settled;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ready_q1 <= 1'b0;
            ready_q2 <= 1'b0;
            ready_q3 <= 1'b0;
        end else begin
            ready_q1 <= 1'b1;
            ready_q2 <= ready_q1;
            ready_q3 <= ready_q2;
        end
    end

    assign settled = ready_q3;

    // rising edge starts the half that charges VO2
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) fw_q_rise <= 1'b0;
        else        fw_q_rise <= ~(fw_q ? (full2 | ~settled) : both_full) ^ fw_q_fall;
    end

    // falling edge starts the half that charges VO1
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) fw_q_fall <= 1'b0;
        else        fw_q_fall <= ~(fw_q ? (full1 | ~settled) : both_full) ^ fw_q_rise;
    end

    // outputs
    // A stop closes S0X at once, without waiting for an edge, so the stop path
    // is the output comparator, this gate and the drivers.
    logic hold;

    assign hold = ~rst_n | fw_q | both_full;
    assign en_n = ~hold;
    assign en_p = ~hold;
    assign fw   = rst_n & (fw_q | both_full);
    assign fast = rst_n;

endmodule
