`timescale 1ns / 1ps

// drives the model with a gaussian pulse or up to three tones and writes the
// input and output every +every steps from +from_us to +stop_us into +out:
//   +pulse=V +sigma_ns= +center_ns=     pulse of peak V
//   +f1= +a1= (+f2= +a2= +f3= +a3=)    tones in Hz, peak volts differential
//   +range_lo=0|1 +range_vlo=0|1 +cm=V  range pins and mixer common mode step
// each input value is taken at the middle of the model's step that uses it
module baregm_model_tb;
    localparam real PI = 3.14159265358979324;

    real vsig = 0.0, vcm_step = 0.0, vout;
    logic range_lo = 1'b0;
    logic range_vlo = 1'b0;

    baregm_model dut (
        .vsig(vsig), .vcm_step(vcm_step), .range_lo(range_lo), .range_vlo(range_vlo),
        .vout(vout));

    real pulse = 0.0, sigma_ns = 1.0, center_ns = 0.0;
    real f1 = 0.0, a1 = 0.0, f2 = 0.0, a2 = 0.0, f3 = 0.0, a3 = 0.0;
    real cm = 0.0, stop_us = 0.0, from_us = 0.0;
    real t, applied;
    int every = 1, lo = 0, vlo = 0, fd, step;
    string out;

    function automatic real source(input real time_ns);
        real x;
        x = 0.0;
        if (pulse != 0.0)
            x = pulse*$exp(-0.5*((time_ns - center_ns)/sigma_ns)**2);
        x += a1*$sin(2.0*PI*f1*time_ns*1e-9);
        x += a2*$sin(2.0*PI*f2*time_ns*1e-9);
        x += a3*$sin(2.0*PI*f3*time_ns*1e-9);
        return x;
    endfunction

    initial begin
        if (!$value$plusargs("out=%s", out) || !$value$plusargs("stop_us=%f", stop_us))
            $fatal(1, "baregm_model_tb: +out and +stop_us are required");
        void'($value$plusargs("pulse=%f", pulse));
        void'($value$plusargs("sigma_ns=%f", sigma_ns));
        void'($value$plusargs("center_ns=%f", center_ns));
        void'($value$plusargs("f1=%f", f1));
        void'($value$plusargs("a1=%f", a1));
        void'($value$plusargs("f2=%f", f2));
        void'($value$plusargs("a2=%f", a2));
        void'($value$plusargs("f3=%f", f3));
        void'($value$plusargs("a3=%f", a3));
        void'($value$plusargs("cm=%f", cm));
        void'($value$plusargs("range_lo=%d", lo));
        void'($value$plusargs("range_vlo=%d", vlo));
        void'($value$plusargs("every=%d", every));
        void'($value$plusargs("from_us=%f", from_us));
        if (every < 1)
            $fatal(1, "baregm_model_tb: +every must be 1 or more");

        fd = $fopen(out, "w");
        if (fd == 0)
            $fatal(1, "baregm_model_tb: cannot write %s", out);
        $fdisplay(fd, "time vsig vout");
        range_lo = lo != 0;
        range_vlo = vlo != 0;
        vcm_step = cm;

        wait (dut.step_ns > 0.0);
        // half a step ahead of the model, so no update races its step
        #(dut.step_ns/2.0);
        applied = 0.0;
        vsig = source($realtime);
        step = 0;
        forever begin
            t = step*dut.step_ns;
            if (step % every == 0 && t >= from_us*1e3)
                $fdisplay(fd, "%.6e %.12e %.12e", t*1e-9, applied, vout);
            if (t >= stop_us*1e3) begin
                $fclose(fd);
                $finish;
            end
            applied = vsig;
            #(dut.step_ns);
            step++;
            vsig = source($realtime);
        end
    end
endmodule
