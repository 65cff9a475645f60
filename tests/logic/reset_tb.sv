`timescale 1ns/10ps

module reset_tb;

    localparam real HALF_PERIOD = 73.745;

    // power-up: every input and every flip-flop unknown
    logic clk, rst_n, full1, full2;
    wire en_n, en_p, fw, fast;

    selector dut (.*);

    int unknowns = 0;
    int samples = 0;
    int seed = 1206;

    // A reduction XOR finds x and z here because $isunknown in Icarus 13 flagged
    // outputs of the cell models that read 0.
    task automatic sample(input string phase);
        samples++;
        if ((^{en_n, en_p, fw, fast}) === 1'bx) begin
            unknowns++;
            if (unknowns <= 20)
                $display("%t %s: en_n %b en_p %b fw %b fast %b (clk %b full1 %b full2 %b)",
                         $realtime, phase, en_n, en_p, fw, fast, clk, full1, full2);
        end
    endtask

    initial begin
        logic [3:0] levels;

        #20 rst_n = 1'b0;
        #5 sample("reset");

        // inputs wander through x and z while reset is held
        levels = 4'bxz01;
        for (int step = 0; step < 64; step++) begin
            clk = levels[step % 4];
            full1 = levels[(step / 4) % 4];
            full2 = levels[(step / 16) % 4];
            #5 sample("reset");
        end

        clk = 1'b0;
        full1 = 1'b0;
        full2 = 1'b0;
        #20 sample("reset");
        rst_n = 1'b1;
        #5 sample("release");

        for (int half = 0; half < 400; half++) begin
            #(HALF_PERIOD / 2) {full1, full2} = $random(seed);
            #1 sample("running");
            #(HALF_PERIOD / 2 - 1) clk = ~clk;
            #1 sample("running");
        end

        $display("samples = %0d", samples);
        $display("unknowns = %0d", unknowns);
        $finish;
    end

endmodule
