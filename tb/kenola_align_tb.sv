`timescale 1ns / 1ps

module kenola_align_tb;

    localparam int MAX_SAMPLES = 16384;
    localparam int GROUPS = 5;
    localparam real PERIOD = 10.0;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [10:0] raw = 'x;
    logic [5:0]  d;

    kenola_align dut (.clk(clk), .rst_n(rst_n), .raw(raw), .d(d));

    always #(PERIOD / 2) clk = ~clk;

    // vectors
    // one line a sample: raw bits (0, 1 or x), rst_n for the next rising edge, expected d after
    // that edge, then rise and fall of each bit group in ps after the sample's falling edge.
    logic [10:0] sample_raw [MAX_SAMPLES];
    logic        sample_rst [MAX_SAMPLES];
    int          expected [MAX_SAMPLES];
    int          rise_ps [MAX_SAMPLES][GROUPS];
    int          fall_ps [MAX_SAMPLES][GROUPS];
    int          samples = 0;
    bit          loaded = 1'b0;

    initial begin
        string path;
        int file, fields;
        string bits;
        int reset, code;
        int edges [2 * GROUPS];

        if (!$value$plusargs("vectors=%s", path))
            $fatal(1, "no +vectors=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open %s", path);

        while (!$feof(file)) begin
            fields = $fscanf(file, "%s %d %d %d %d %d %d %d %d %d %d %d %d\n", bits, reset, code,
                             edges[0], edges[1], edges[2], edges[3], edges[4],
                             edges[5], edges[6], edges[7], edges[8], edges[9]);
            if (fields == -1)
                break;
            if (fields != 13 || bits.len() != 11)
                $fatal(1, "%s: line %0d is not a vector", path, samples + 1);
            for (int k = 0; k < 11; k++)
                case (bits[k])
                    "0": sample_raw[samples][10 - k] = 1'b0;
                    "1": sample_raw[samples][10 - k] = 1'b1;
                    "x": sample_raw[samples][10 - k] = 1'bx;
                    default: $fatal(1, "%s: line %0d has bit '%s'", path, samples + 1, bits[k]);
                endcase
            sample_rst[samples] = reset[0];
            expected[samples] = code;
            for (int group = 0; group < GROUPS; group++) begin
                rise_ps[samples][group] = edges[2 * group];
                fall_ps[samples][group] = edges[2 * group + 1];
            end
            samples++;
            if (samples == MAX_SAMPLES)
                $fatal(1, "%s: more than %0d vectors", path, MAX_SAMPLES);
        end
        $fclose(file);
        if (samples == 0)
            $fatal(1, "%s: no vectors", path);
        loaded = 1'b1;
    end

    // sample n is taken at the falling edge (n + 1) * PERIOD
    function automatic real sample_time(int n);
        return (n + 1) * PERIOD;
    endfunction

    task automatic wait_until(real instant);
        if (instant > $realtime)
            #(instant - $realtime);
    endtask

    // bit groups
    // A group shows its sample's bits from its rise to its fall and rests at 0 in between, as
    // a comparator does while it resets. A sample of unknown bits leaves x in the gap too.
    task automatic drive_group(int group, int top, int width);
        wait (loaded);
        for (int n = 0; n < samples; n++) begin
            logic [10:0] bits;
            bits = sample_raw[n];
            wait_until(sample_time(n) + rise_ps[n][group] / 1000.0);
            for (int b = top; b > top - width; b--)
                raw[b] = bits[b];
            wait_until(sample_time(n) + fall_ps[n][group] / 1000.0);
            for (int b = top; b > top - width; b--)
                raw[b] = (bits[b] === 1'bx) ? 1'bx : 1'b0;
        end
    endtask

    initial drive_group(0, 10, 2);
    initial drive_group(1, 8, 2);
    initial drive_group(2, 6, 2);
    initial drive_group(3, 4, 2);
    initial drive_group(4, 2, 3);

    // reset, changed between a falling and the next rising edge
    initial begin
        wait (loaded);
        for (int n = 0; n < samples; n++) begin
            wait_until(sample_time(n) + 2.0);
            rst_n = sample_rst[n];
        end
    end

    // checks, midway through the cycle in which d holds
    int checks = 0;
    int failures = 0;
    int unknown_outputs = 0;
    bit released = 1'b0;

    initial begin
        wait (loaded);
        for (int n = 0; n < samples; n++) begin
            wait_until(sample_time(n + 1) + 0.5);
            released |= sample_rst[n];
            if (released)
                for (int b = 0; b < 6; b++)
                    if ($isunknown(d[b]))
                        unknown_outputs++;
            checks++;
            if (d !== expected[n][5:0] || expected[n] < 0 || expected[n] > 63) begin
                failures++;
                if (failures <= 10)
                    $display("miss: vector %0d d = %b, expected %0d", n + 1, d, expected[n]);
            end
        end

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("end of kenola_align_tb");
        $finish;
    end

endmodule
