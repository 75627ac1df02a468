// Icarus testbench of the generated behavioural model verilog/lolatch.v (run by tests/test_views.py):
//   iverilog -g2012 -gspecify -Ttyp -DUSE_POWER_PINS -o tb verilog/lolatch.v verilog/tb/tb_lolatch.v && vvp tb
// It types no timing number: setup, hold and clk_l -> q are read from the model's parameters.
// Checks: capture of both values with the specify clk_l -> q delay, a setup and a hold violation
// making q X, and q X on each dropped supply (vdd, vddl, vss) and on vddl out of its range.
// Prints "TB PASS" at the end, or "TB FAIL" with the number of failed checks.
`timescale 1ns/1ps
module tb_lolatch;
    reg d_l = 1'b0, clk_l = 1'b0;
    reg vddl = 1'b1, vdd = 1'b1, vss = 1'b0;
    wire q;
    integer errors = 0;

    lolatch u_reg (.vddl(vddl), .vdd(vdd), .vss(vss), .d_l(d_l), .clk_l(clk_l), .q(q));

    real tsu, th, tcq_r, tcq_f, tcq_max;
    initial begin
        tsu = u_reg.T_SETUP_NS;
        th = u_reg.T_HOLD_NS;
        tcq_r = u_reg.T_CLK_TO_Q_RISE_NS;
        tcq_f = u_reg.T_CLK_TO_Q_FALL_NS;
        tcq_max = (tcq_r > tcq_f) ? tcq_r : tcq_f;
    end

    task check_at(input [255:0] what, input [255:0] when, input expected);
        begin
            if (q !== expected) begin
                $display("FAIL %0s%0s: q = %b, expected %b at %0t", what, when, q, expected, $realtime);
                errors = errors + 1;
            end else
                $display("ok   %0s%0s: q = %b at %0t", what, when, q, $realtime);
        end
    endtask

    task check(input [255:0] what, input expected);
        check_at(what, "", expected);
    endtask

    // a clean clk_l pulse with d_l set 5 ns before it; q checked before and after clk_l -> q
    task clean_capture(input [255:0] what, input val);
        reg old;
        real tcq;
        begin
            old = q;
            d_l = val;
            #5;
            clk_l = 1'b1;
            tcq = val ? tcq_r : tcq_f;
            #(tcq * 0.5);
            if (old !== 1'bx && old !== val) check_at(what, " (before clk_l->q)", old);
            #(tcq * 0.5 + 0.005);
            check(what, val);
            #(5 - tcq - 0.005);
            clk_l = 1'b0;
            #5;
        end
    endtask

    initial begin
        #1;
        $display("model: setup %0.3f ns, hold %0.3f ns, clk_l->q rise %0.3f / fall %0.3f ns", tsu, th, tcq_r, tcq_f);
        // 1. capture
        clean_capture("capture 1", 1'b1);
        clean_capture("capture 0", 1'b0);
        clean_capture("capture 1 again", 1'b1);

        // 2. setup violation: d_l changes tsu/2 before the edge
        if (tsu > 0.0) begin
            #5 d_l = 1'b0;
            #(tsu * 0.5);
            clk_l = 1'b1;
            #(tcq_max + 0.1);
            check("setup violation gives X", 1'bx);
            #3 clk_l = 1'b0;
            #5;
        end else begin
            $display("FAIL setup %0.3f ns is not positive: nothing to check", tsu);
            errors = errors + 1;
        end
        clean_capture("recovers after setup violation", 1'b1);

        // 3. hold violation: d_l changes th/2 after the edge
        d_l = 1'b0;
        #5 clk_l = 1'b1;
        if (th > 0.0) begin
            #(th * 0.5) d_l = 1'b1;
            #(tcq_max + 0.1);
            check("hold violation gives X", 1'bx);
        end else begin
            #0.001 d_l = 1'b1;    // a hold <= 0 allows a change right after the edge
            #(tcq_max + 0.1);
            check("no hold violation for hold <= 0", 1'b0);
        end
        #3 clk_l = 1'b0;
        #5;
        clean_capture("recovers after hold violation", 1'b0);

        // 4. supplies
        clean_capture("before vdd drop", 1'b1);
        vdd = 1'b0; #1 check("vdd off gives X", 1'bx);
        vdd = 1'b1; #1 check("vdd back: X until a clock", 1'bx);
        clean_capture("capture after vdd back", 1'b1);
        vddl = 1'b0; #1 check("vddl off gives X", 1'bx);
        vddl = 1'b1; #1 check("vddl back: X until a clock", 1'bx);
        clean_capture("capture after vddl back", 1'b0);
        vddl = 1'bz; #1 check("vddl floating gives X", 1'bx);
        vddl = 1'b1;
        clean_capture("capture after vddl floating", 1'b1);
        vss = 1'b1; #1 check("vss lost gives X", 1'bx);
        vss = 1'b0;
        clean_capture("capture after vss back", 1'b0);
        u_reg.vddl_v = u_reg.VDDL_MIN_V - 0.05; #1 check("vddl below its range gives X", 1'bx);
        u_reg.vddl_v = u_reg.VDDL_MIN_V;
        clean_capture("capture at the lowest vddl", 1'b1);
        u_reg.vddl_v = u_reg.VDDL_MAX_V + 0.05; #1 check("vddl above its range gives X", 1'bx);
        u_reg.vddl_v = u_reg.VDDL_MAX_V;
        clean_capture("capture at the highest vddl", 1'b0);
        clean_capture("capture 1 at the highest vddl", 1'b1);

        if (errors == 0) $display("TB PASS");
        else $display("TB FAIL: %0d checks failed", errors);
        $finish;
    end
endmodule
