module selector (
    input  logic clk,
    input  logic rst_n,
    input  logic full1,
    input  logic full2,
    input  logic cut,
    output logic en_n,
    output logic en_p,
    output logic fw,
    output logic fast
);

    // park state, one half per clock edge
    // fw_q is decoded from two flip-flops so that exactly one of them toggles when it
    // changes, and the outputs cannot glitch at an edge. Both clear to 0, which reads
    // as park. Reset clears them, and so does a cut, which parks the tank as soon as a
    // full output has ended its own conduction instead of waiting for an edge.
    logic fw_q_rise, fw_q_fall, fw_q;
    logic both_full;
    logic park_clear_n;

    assign fw_q         = ~(fw_q_rise ^ fw_q_fall);
    assign both_full    = full1 & full2;
    assign park_clear_n = rst_n & ~cut;

    // settling after reset
    // The park is held for three rising edges after reset, so that a coil left
    // running by the passive start has decayed to its freewheel current before the
    // first pulse. With both outputs below their levels it is not held, because at
    // heavy load three cycles of park would take them below the release levels.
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

    assign settled = ready_q3 | ~(full1 | full2);

    // light mode
    // Set by five rising edges in a row with both outputs full and cleared by three
    // in a row without. While it is set a release runs one half and parks again.
    logic       light_q;
    logic [2:0] count_q;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            light_q <= 1'b0;
            count_q <= 3'd0;
        end else if (both_full == light_q) begin
            count_q <= 3'd0;
        end else if (count_q == (light_q ? 3'd2 : 3'd4)) begin
            light_q <= ~light_q;
            count_q <= 3'd0;
        end else begin
            count_q <= count_q + 3'd1;
        end
    end

    // rising edge starts the half that charges VO2
    always_ff @(posedge clk or negedge park_clear_n) begin
        if (!park_clear_n) fw_q_rise <= 1'b0;
        else               fw_q_rise <= ~(fw_q ? (full2 | ~settled) : (both_full | light_q)) ^ fw_q_fall;
    end

    // falling edge starts the half that charges VO1
    always_ff @(negedge clk or negedge park_clear_n) begin
        if (!park_clear_n) fw_q_fall <= 1'b0;
        else               fw_q_fall <= ~(fw_q ? (full1 | ~settled) : (both_full | light_q)) ^ fw_q_rise;
    end

    // outputs
    assign en_n = rst_n & ~fw_q;
    assign en_p = rst_n & ~fw_q;
    assign fw   = rst_n & fw_q;
    assign fast = rst_n;

endmodule
