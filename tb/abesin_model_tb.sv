`timescale 1ns/1ps
// Triangle run of the Abesin model after the offset search, as the transistor sine bench drives it.

module abesin_model_tb;

    real  vdd = 1.8, ib = 2e-6, iin = 0.0;
    real  outp, outn;
    logic [3:0] scale;
    logic [5:0] trim, trim_rtl;
    logic [4:0] copy_trim, copy_trim_rtl;
    logic clk = 1'b0, rst_n = 1'b1, start = 1'b0;
    logic cmp, cmp_en, cmp_en_rtl, copy_park, copy_park_rtl, done;

    // run settings
    string params = "", out = "";
    int    periods = 4, scale_code = -1, trim_code = -1, copy_code = 16;
    real   freq = 200e3, amplitude = 1e-6, sample_ns = 5.0, record_us = 21.0, step_ns;

    abesin_model dut (.vdd(vdd), .ib(ib), .iin(iin), .outp(outp), .outn(outn), .scale(scale),
                      .trim(trim), .copy_trim(copy_trim), .copy_park(copy_park),
                      .clk(clk), .cmp_en(cmp_en), .cmp(cmp));

    abesin_search search (.clk(clk), .rst_n(rst_n), .start(start), .cmp(cmp), .trim(trim_rtl),
                          .copy_trim(copy_trim_rtl), .copy_park(copy_park_rtl),
                          .cmp_en(cmp_en_rtl), .done(done));

    // forced codes leave the search idle, the copies in use
    assign trim = trim_code >= 0 ? trim_code[5:0] : trim_rtl;
    assign copy_trim = trim_code >= 0 ? copy_code[4:0] : copy_trim_rtl;
    assign copy_park = trim_code >= 0 ? 1'b0 : copy_park_rtl;
    assign cmp_en = trim_code >= 0 ? 1'b0 : cmp_en_rtl;

    // CLK: sixteen 1 MHz pulses, rising at 0.5 us + k us, then low
    initial begin
        #500;
        repeat (16) begin
            clk = 1'b1; #500;
            clk = 1'b0; #500;
        end
    end

    // reset and start
    initial begin
        #20 rst_n = 1'b0;
        #2280 rst_n = 1'b1;
        #1000 start = 1'b1;
    end

    // triangle from 16 us, +amplitude a quarter period later
    localparam real READ_NS = 16000.0;  // search done at 15 us
    real t0 = 16e-6;
    always #(sample_ns / 10.0) begin
        real phase;
        phase = ($realtime * 1e-9 - t0) * freq;
        if (phase <= 0.0)
            iin = 0.0;
        else begin
            phase = phase - $floor(phase);
            iin = amplitude * (phase < 0.25 ? 4.0 * phase : phase < 0.75 ? 2.0 - 4.0 * phase : 4.0 * phase - 4.0);
        end
    end

    initial begin
        int fd;
        real stop_ns;
        if (!$value$plusargs("out=%s", out)) $fatal(1, "abesin_model_tb: +out=FILE is missing");
        void'($value$plusargs("params=%s", params));
        void'($value$plusargs("periods=%d", periods));
        void'($value$plusargs("freq=%f", freq));
        void'($value$plusargs("amplitude=%f", amplitude));
        void'($value$plusargs("sample_ns=%f", sample_ns));
        void'($value$plusargs("record_us=%f", record_us));
        void'($value$plusargs("scale=%d", scale_code));
        void'($value$plusargs("trim=%d", trim_code));
        void'($value$plusargs("copy_trim=%d", copy_code));
        if (params != "") dut.load(params);
        if ($value$plusargs("step_ns=%f", step_ns)) dut.step_ns = step_ns;
        scale = scale_code >= 0 ? scale_code[3:0] : dut.scale_stored[3:0];

        #(READ_NS);
        $display("search_code = %0d", trim);
        $display("search_copy_code = %0d", copy_trim);
        $display("search_done = %0d", trim_code >= 0 ? 1 : done);

        fd = $fopen(out, "w");
        if (fd == 0) $fatal(1, "abesin_model_tb: cannot write %s", out);
        $fwrite(fd, "time iin iout\n");
        if (record_us * 1e3 < READ_NS) $fatal(1, "abesin_model_tb: +record_us=%0g starts before the search is read", record_us);
        #(record_us * 1e3 - READ_NS);
        stop_ns = record_us * 1e3 + periods / freq * 1e9;
        while ($realtime <= stop_ns + 0.5 * sample_ns) begin
            $fwrite(fd, "%.9e %.9e %.9e\n", $realtime * 1e-9, iin, (outp - outn) / 2.0);
            #(sample_ns);
        end
        $fclose(fd);
        $finish;
    end

endmodule
