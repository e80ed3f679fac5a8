module early;
    initial begin
        $display("FAIL wake_after_rise at 1700.001 ns: READY is 0, expected 1");
        $finish(0);
        $display("failures = 1");
    end
endmodule
