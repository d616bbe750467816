`timescale 1ns / 1ps

module dsm_run;
    localparam real pi = 3.141592653589793;

    logic clk;
    real u;
    logic d;

    dsm_model model (.clk(clk), .u(u), .d(d));

    int clocks, output_handle, input_handle, count, next_clock, line_clock;
    real amplitude, cycles, half, next_value, decision, x1, x2;
    string output_path, input_path;
    bit tone, steps, replay;

    task automatic clock_once();
        #(half) clk = 1;
        #(half) clk = 0;
    endtask

    initial begin
        clk = 0;
        u = 0.0;
        if (!$value$plusargs("clocks=%d", clocks) || clocks < 1) $fatal(1, "dsm_run: no +clocks=N");
        if (!$value$plusargs("out=%s", output_path)) $fatal(1, "dsm_run: no +out=FILE");
        tone = $value$plusargs("tone=%f", amplitude);
        steps = $value$plusargs("steps=%s", input_path);
        replay = $value$plusargs("replay=%s", input_path);
        if (tone + steps + replay != 1) $fatal(1, "dsm_run: give one of +tone, +steps and +replay");
        if (tone && !$value$plusargs("cycles=%f", cycles)) $fatal(1, "dsm_run: +tone needs +cycles=C");

        wait (model.ready);
        half = 0.5e9 * model.period;
        output_handle = $fopen(output_path, "w");
        if (output_handle == 0) $fatal(1, "dsm_run: cannot write %s", output_path);
        if (!tone) begin
            input_handle = $fopen(input_path, "r");
            if (input_handle == 0) $fatal(1, "dsm_run: cannot read %s", input_path);
        end

        if (tone) begin
            for (int n = 0; n < clocks; n++) begin
                u = amplitude * $sin(2.0 * pi * cycles * n / clocks);
                clock_once();
                $fdisplay(output_handle, "%0d", d);
            end
        end else if (steps) begin
            count = $fscanf(input_handle, "%d %f", next_clock, next_value);
            for (int n = 0; n < clocks; n++) begin
                while (count == 2 && next_clock == n) begin
                    u = next_value;
                    count = $fscanf(input_handle, "%d %f", next_clock, next_value);
                end
                clock_once();
                $fdisplay(output_handle, "%0d", d);
            end
        end else begin
            for (int n = 0; n < clocks; n++) begin
                if ($fscanf(input_handle, "%f %f %f %f", u, decision, x1, x2) != 4)
                    $fatal(1, "dsm_run: line %0d of %s is not 'u v x1 x2'", n + 1, input_path);
                model.load_state(x1, x2);
                model.forced = decision > 0 ? 1 : -1;
                clock_once();
                $fdisplay(output_handle, "%.12e %.12e", model.x1_end, model.x2_end);
            end
        end
        $fclose(output_handle);
        $finish;
    end
endmodule
