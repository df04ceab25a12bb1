// Model testbench for ramps and tones
`timescale 1ps / 1fs

module model_bench;

    // bench timing in ps, as the transistor benches
    localparam real PERIOD = 10000.0;
    localparam real FIRST_EDGE = 50000.0;
    localparam real DATA_OFFSET = 1000.0;
    localparam real LATENCY = 1.5;

    logic clk = 1'b1;
    logic rst_n = 1'b0;
    logic [7:0] d = 8'h80;
    real outp, outn, average_p, average_n;

    tubsteerdac_model dut (.clk(clk), .rst_n(rst_n), .d(d), .outp(outp), .outn(outn),
        .average_p(average_p), .average_n(average_n));

    // rising edges on multiples of the period
    always #(PERIOD / 2.0) clk = ~clk;

    string codes_path, record_path, mode;
    int codes [$];
    int cycles;
    real sample_delay;

    initial begin
        int file, status, code, record;
        real first, start;

        if (!$value$plusargs("codes=%s", codes_path)) $fatal(1, "model_bench: +codes=FILE missing");
        if (!$value$plusargs("record=%s", record_path)) $fatal(1, "model_bench: +record=FILE missing");
        if (!$value$plusargs("mode=%s", mode)) mode = "sample";
        if (!$value$plusargs("cycles=%d", cycles)) cycles = 0;
        if (!$value$plusargs("delay_ps=%f", sample_delay)) sample_delay = 9500.0;

        // read the codes
        file = $fopen(codes_path, "r");
        if (file == 0) $fatal(1, "model_bench: cannot open %s", codes_path);
        while (!$feof(file)) begin
            status = $fscanf(file, "%d\n", code);
            if (status != 1 || code < 0 || code > 255) $fatal(1, "model_bench: bad code in %s", codes_path);
            codes.push_back(code);
        end
        $fclose(file);
        $display("model_bench: %0d codes, mode %s", codes.size(), mode);

        // release reset one period in, as the transistor benches
        #(PERIOD + DATA_OFFSET) rst_n = 1'b1;

        // change the data 1 ns after each rising edge
        fork
            begin
                #(FIRST_EDGE + DATA_OFFSET - $realtime);
                foreach (codes[index]) begin
                    d = codes[index];
                    #(PERIOD);
                end
            end
        join_none

        // record one value for each code, from its update at the falling edge
        record = $fopen(record_path, "w");
        $fwrite(record, "samples %0d\ncycles %0d\n", codes.size(), cycles);
        first = FIRST_EDGE + LATENCY * PERIOD;
        foreach (codes[index]) begin
            start = first + index * PERIOD;
            if (mode == "average") begin
                // take the model's average over the period after the update, closed at the next update
                #(start + PERIOD + 1.0 - $realtime);
                $fwrite(record, "%0d %.9e\n", index, average_p - average_n);
            end else begin
                #(start + sample_delay - $realtime);
                $fwrite(record, "%0d %.9e\n", index, outp - outn);
            end
        end
        $fclose(record);
        $finish;
    end

endmodule
