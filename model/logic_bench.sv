// Self-checking bench of the front end and the model
`timescale 1ps / 1fs

module logic_bench;

    localparam real PERIOD = 10000.0;
    localparam real DATA_OFFSET = 1000.0;
    localparam real SAMPLE_DELAY = 9500.0;
    localparam int CODES = 600;
    localparam logic [7:0] PARK = 8'h80;

    // nominal output line of the model, V(OUTP) - V(OUTN) against the code
    localparam real FULL_SCALE = 2.0 * 400.0 * 121.6e-6 * (7.0 + 31.0 / 32.0);
    localparam real LSB = FULL_SCALE / 255.0;

    logic clk = 1'b1;
    logic rst_n;
    logic [7:0] d = 8'h00;
    real outp, outn;

    tubsteerdac_model dut (.clk(clk), .rst_n(rst_n), .d(d), .outp(outp), .outn(outn));

    always #(PERIOD / 2.0) clk = ~clk;

    int failures = 0;
    int checks = 0;
    int unknowns = 0;

    task automatic fail(input string message);
        failures++;
        if (failures <= 20) $display("logic_bench: FAIL at %.3f ns: %s", $realtime / 1000.0, message);
    endtask

    // rising edges since RST_N was released, and what the register must hold
    int edges_since_release = 0;
    logic [7:0] expected_register = PARK;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            edges_since_release = 0;
            expected_register = PARK;
        end else begin
            edges_since_release++;
            // the synchroniser releases the register at the third rising edge
            expected_register = edges_since_release >= 3 ? d : PARK;
        end
    end

    // check the register 100 ps after each rising edge and after each assertion
    always @(posedge clk or negedge rst_n) begin
        #(100.0);
        checks++;
        if ($isunknown(dut.code)) begin
            unknowns++;
            fail($sformatf("register is %b", dut.code));
        end else if (dut.code !== expected_register) begin
            fail($sformatf("register holds %0d, expected %0d", dut.code, expected_register));
        end
    end

    // check each output sample against the register that the latches took at the falling edge
    always @(negedge clk) begin
        logic [7:0] latched;
        real expected, error;
        latched = dut.code;
        #(SAMPLE_DELAY);
        checks++;
        expected = -FULL_SCALE / 2.0 + latched * LSB;
        error = (outp - outn - expected) / LSB;
        if ($isunknown(latched) || outp != outp || outn != outn) begin
            unknowns++;
            fail("output unknown");
        end else if (!(error < 0.5 && error > -0.5)) begin
            fail($sformatf("output %.5f V, code %0d expects %.5f V (%.2f LSB off)",
                outp - outn, latched, expected, error));
        end
    end

    initial begin
        int seed;

        seed = 20261220;

        // assert reset at power-up, so that the register starts from a real edge of RST_N
        rst_n = 1'b0;

        // hold reset over two edges, then release it 1 ns after a rising edge
        repeat (2) @(posedge clk);
        #(DATA_OFFSET);
        rst_n = 1'b1;

        // drive random codes and both ends, each 1 ns after a rising edge
        for (int index = 0; index < CODES; index++) begin
            @(posedge clk);
            #(DATA_OFFSET);
            case (index)
                40: d = 8'h00;
                41: d = 8'hff;
                42: d = 8'h7f;
                43: d = 8'h80;
                default: d = $urandom(seed);
            endcase
            seed++;
        end

        // assert reset 1 ns after a rising edge, with the data held at full scale
        d = 8'hff;
        repeat (3) @(posedge clk);
        #(DATA_OFFSET);
        rst_n = 1'b0;
        repeat (3) @(posedge clk);
        #(DATA_OFFSET);
        rst_n = 1'b1;
        repeat (5) @(posedge clk);

        $display("logic_bench: %0d checks, %0d unknown", checks, unknowns);
        $display("failures = %0d", failures);
        $display("logic_bench: done");
        $finish;
    end

endmodule
