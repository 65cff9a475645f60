`timescale 1ns/1ps

module selector_tb;

    localparam real HALF_PERIOD = 73.745;
    localparam int HALVES = 40000;

    logic clk = 1'b0;
    logic rst_n;
    logic full1 = 1'b0;
    logic full2 = 1'b0;
    logic en_n, en_p, fw, fast;

    selector dut (.*);

    always #(HALF_PERIOD) clk = ~clk;

    // reference model
    // Freewheel is left only at an edge that starts the half of a low output, and
    // only once three rising edges have passed since reset.
    bit model_freewheel;
    int model_rising;

    function automatic void model_reset();
        model_freewheel = 1'b1;
        model_rising = 0;
    endfunction

    function automatic bit model_settled();
        return model_rising >= 3;
    endfunction

    function automatic bit model_stop();
        return model_freewheel || (full1 && full2);
    endfunction

    // coverage
    int leave_rise, leave_fall, enter_rise, enter_fall, held_rise, held_fall, stops;
    int reset_in[6];
    string reset_name[6] = '{"settling 0", "settling 1", "settling 2", "freewheel", "running", "stopped"};

    task automatic model_edge(input bit rising);
        bit low;

        if (!rst_n) return;
        low = rising ? !full2 : !full1;
        if (model_freewheel) begin
            if (low && model_settled()) begin
                model_freewheel = 1'b0;
                if (rising) leave_rise++; else leave_fall++;
            end else if (low) begin
                if (rising) held_rise++; else held_fall++;
            end
        end else if (full1 && full2) begin
            model_freewheel = 1'b1;
            if (rising) enter_rise++; else enter_fall++;
        end
        if (rising && model_rising < 3) model_rising++;
    endtask

    always @(posedge clk) model_edge(1'b1);
    always @(negedge clk) model_edge(1'b0);

    // checks
    int failures = 0;
    int checks = 0;

    task automatic expect_output(input string name, input logic actual, input logic expected);
        checks++;
        if (actual !== expected) begin
            failures++;
            if (failures <= 20)
                $display("%t mismatch: %s = %b, expected %b (rst_n %b full1 %b full2 %b freewheel %b rising %0d)",
                         $realtime, name, actual, expected, rst_n, full1, full2,
                         model_freewheel, model_rising);
        end
    endtask

    task automatic check_outputs();
        logic stop;

        stop = rst_n && model_stop();
        if (rst_n && !model_freewheel && full1 && full2) stops++;
        expect_output("en_n", en_n, rst_n && !stop);
        expect_output("en_p", en_p, rst_n && !stop);
        expect_output("fw", fw, stop);
        expect_output("fast", fast, rst_n);
    endtask

    function automatic int reset_state();
        if (!model_freewheel) return (full1 && full2) ? 5 : 4;
        return model_rising;
    endfunction

    // stimulus
    int seed = 6780;
    int episode;
    int full_percent;

    function automatic int pick(input int low, input int high);
        return low + {$random(seed)} % (high - low + 1);
    endfunction

    function automatic logic draw_full();
        return pick(0, 99) < full_percent;
    endfunction

    task automatic new_episode();
        episode = pick(0, 1) ? pick(1, 10) : pick(20, 600);
        case (pick(0, 2))
            0: full_percent = 15;
            1: full_percent = 50;
            default: full_percent = 85;
        endcase
    endtask

    initial begin
        rst_n = 1'b0;
        model_reset();
        full1 = draw_full();
        full2 = draw_full();
        new_episode();
        #(HALF_PERIOD / 3);
        check_outputs();
        rst_n = 1'b1;
        #1 check_outputs();

        repeat (HALVES) begin
            @(clk);
            #1 check_outputs();

            #(pick(4, 30));
            if (pick(0, 3) != 0) begin
                full1 = draw_full();
                full2 = draw_full();
            end else if (pick(0, 1)) begin
                full1 = ~full1;
            end else begin
                full2 = ~full2;
            end
            #1 check_outputs();

            #(pick(2, 20));
            if (!rst_n) begin
                rst_n = 1'b1;
                new_episode();
                #1 check_outputs();
            end else if (--episode <= 0) begin
                reset_in[reset_state()]++;
                rst_n = 1'b0;
                model_reset();
                #1 check_outputs();
            end
        end

        if (leave_rise == 0 || leave_fall == 0 || enter_rise == 0 || enter_fall == 0 ||
            held_rise == 0 || held_fall == 0 || stops == 0) begin
            failures++;
            $display("mode change not covered");
        end
        foreach (reset_in[state])
            if (reset_in[state] == 0) begin
                failures++;
                $display("no reset while %s", reset_name[state]);
            end

        $display("leave at rising / falling edge = %0d / %0d", leave_rise, leave_fall);
        $display("enter at rising / falling edge = %0d / %0d", enter_rise, enter_fall);
        $display("held while settling at rising / falling edge = %0d / %0d", held_rise, held_fall);
        $display("checks during a stop = %0d", stops);
        foreach (reset_in[state]) $display("resets while %s = %0d", reset_name[state], reset_in[state]);
        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $finish;
    end

endmodule
