// Real-number model of the Mekra LNA with its self-test taps and detector, parameters fitted by the model bench.
`timescale 1ns / 1fs

module mekra_lna (
    input  real  rfin,     // available source voltage at RFIN, V
    input  logic en,
    input  logic det_en,
    input  logic sel_in,
    input  logic sel_out,
    output real  rfout,    // across the mixer model, V
    output real  tline,    // into the meter, V
    output real  idd       // supply current, A
);

    localparam real BOLTZMANN = 1.380649e-23;
    localparam real T0 = 290.0;
    localparam real SOURCE_OHM = 50.0;
    localparam real F0 = 2.45e9;
    localparam real PI = 3.14159265358979;
    localparam int  TABLE = 10;

    // The noise source is redrawn every NOISE_STEP_NS and held; its variance is raised by the
    // hold's sinc loss at F0, so the density at 2.45 GHz is the fitted one.
    parameter real NOISE_STEP_NS = 0.02;
    // Mean square at the detector gate, low-passed so the 4.9 GHz ripple stays under 2%.
    parameter real ENVELOPE_TAU_NS = 2.0;
    // Detector, TLINE and supply current move on this step, far below their time constants.
    parameter real SLOW_STEP_NS = 0.5;

    // PARAMETERS (SI units, from +mekra_params)
    real a1, a2, a3;                 // y = a1 x + a2 x^2 + a3 x^3 on the available voltage
    real delay_s;                    // group delay at 2.45 GHz
    real low_edge_hz;                // low band edge (output coupling)
    real match;                      // RFIN pin voltage over the available voltage
    real nf_db;                      // noise figure, source included
    real en_delay_s, en_tau_s;       // enable: dead time, then one time constant
    real idd_mission_a, idd_test_a;  // supply current in mission mode, detector's extra
    real tap_in_gain, tap_out_gain;  // pin voltage with its tap on, over tap off
    real att_in, att_out;            // pin to detector gate
    real det_base_v;                 // TLINE baseline, detector on, no tone
    real det_tau_s;                  // detector's own settling
    real tline_tau_s;                // TLINE into the meter
    real det_amp [1:TABLE];          // gate amplitude, V peak
    real det_step [1:TABLE];         // TLINE above the baseline, V

    // STATE
    real noise_v, noise_sigma;
    real x_sat, low_tau;
    real t_signal, t_enable;
    real on;                         // enable settling, 0 to 1
    real y_low;                      // output's low-passed part, removed by the coupling
    real y_now, y_last;
    real envelope;                   // mean square at the detector gate
    real det_state;                  // detector output before the meter
    real envelope_decay, det_decay, tline_decay;
    logic en_was;                    // EN at the last control event
    bit tap_in_on, tap_out_on, reading;
    integer seed;
    bit loaded;

    // PARAMETER FILE

    localparam int SCALARS = 18;
    localparam int COUNT = SCALARS + 2 * TABLE;
    string name_of [COUNT];
    real value_of [COUNT];
    bit seen [COUNT];

    task automatic name_params;
        int k;
        name_of[0] = "a1";             name_of[1] = "a2";            name_of[2] = "a3";
        name_of[3] = "delay_s";        name_of[4] = "low_edge_hz";   name_of[5] = "match";
        name_of[6] = "nf_db";          name_of[7] = "en_delay_s";    name_of[8] = "en_tau_s";
        name_of[9] = "idd_mission_a";  name_of[10] = "idd_test_a";   name_of[11] = "tap_in_gain";
        name_of[12] = "tap_out_gain";  name_of[13] = "att_in";       name_of[14] = "att_out";
        name_of[15] = "det_base_v";    name_of[16] = "det_tau_s";    name_of[17] = "tline_tau_s";
        for (k = 1; k <= TABLE; k++) begin
            name_of[SCALARS + k - 1] = $sformatf("det_amp_%0d", k);
            name_of[SCALARS + TABLE + k - 1] = $sformatf("det_step_%0d", k);
        end
        for (k = 0; k < COUNT; k++)
            seen[k] = 0;
    endtask

    function automatic int index_of(input string name);
        int k;
        for (k = 0; k < COUNT; k++)
            if (name_of[k] == name)
                return k;
        return -1;
    endfunction

    // Ranges: the same as the fit's (model/fit.py RANGES)
    task automatic need(input string name, input real low, input real high, input string path,
                        output real value);
        int k;
        k = index_of(name);
        if (k < 0 || !seen[k])
            $fatal(1, "%s: no value for %s", path, name);
        value = value_of[k];
        if (!(value >= low && value <= high))
            $fatal(1, "%s: %s = %g lies outside %g to %g", path, name, value, low, high);
    endtask

    task automatic read_params;
        string path, line, name, extra;
        real value;
        integer fd, count, number, hash, k;
        name_params();
        if (!$value$plusargs("mekra_params=%s", path))
            $fatal(1, "mekra_lna: no +mekra_params=PATH");
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "mekra_lna: can't open %s", path);
        number = 0;
        while (!$feof(fd)) begin
            line = "";
            count = $fgets(line, fd);
            number = number + 1;
            hash = line.len();
            for (k = 0; k < line.len(); k++)
                if (line.substr(k, k) == "#" && hash == line.len())
                    hash = k;
            if (hash == 0)
                continue;
            line = line.substr(0, hash - 1);
            name = "";
            count = $sscanf(line, "%s %g %s", name, value, extra);
            if (count == 0 || count == -1 || name == "")
                continue;
            if (count != 2)
                $fatal(1, "%s:%0d: not a 'name value' line: %s", path, number, line);
            k = index_of(name);
            if (k < 0)
                $fatal(1, "%s:%0d: unknown parameter %s", path, number, name);
            if (seen[k])
                $fatal(1, "%s:%0d: %s given twice", path, number, name);
            seen[k] = 1;
            value_of[k] = value;
        end
        $fclose(fd);

        need("a1", 1.0, 30.0, path, a1);
        need("a2", 0.0, 1.0e3, path, a2);
        need("a3", -1.0e5, -1.0, path, a3);
        need("delay_s", 0.0, 2.0e-9, path, delay_s);
        need("low_edge_hz", 1.0e5, 1.0e9, path, low_edge_hz);
        need("match", 0.5, 2.0, path, match);
        need("nf_db", 0.0, 20.0, path, nf_db);
        need("en_delay_s", 0.0, 1.0e-6, path, en_delay_s);
        need("en_tau_s", 1.0e-9, 1.0e-6, path, en_tau_s);
        need("idd_mission_a", 1.0e-4, 1.0e-2, path, idd_mission_a);
        need("idd_test_a", 0.0, 1.0e-2, path, idd_test_a);
        need("tap_in_gain", 0.5, 1.5, path, tap_in_gain);
        need("tap_out_gain", 0.5, 1.5, path, tap_out_gain);
        need("att_in", 1.0e-9, 1.0, path, att_in);
        need("att_out", 1.0e-9, 1.0, path, att_out);
        need("det_base_v", 0.0, 1.5, path, det_base_v);
        need("det_tau_s", 1.0e-10, 1.0e-6, path, det_tau_s);
        need("tline_tau_s", 1.0e-9, 1.0e-6, path, tline_tau_s);
        // Icarus 13 crashes on a task output bound to an array element: go through value.
        for (k = 1; k <= TABLE; k++) begin
            name = $sformatf("det_amp_%0d", k);
            need(name, 1.0e-4, 1.0, path, value);
            det_amp[k] = value;
            name = $sformatf("det_step_%0d", k);
            need(name, 0.0, 1.5, path, value);
            det_step[k] = value;
            if (k > 1 && !(det_amp[k] > det_amp[k - 1]))
                $fatal(1, "%s: det_amp_%0d does not rise", path, k);
            if (k > 1 && !(det_step[k] >= det_step[k - 1]))
                $fatal(1, "%s: det_step_%0d falls", path, k);
        end
    endtask

    // EQUATIONS

    // Cubic on the available voltage. Past its turning point x_sat the odd part holds its peak
    // and the even part its value there, so the output saturates rather than folding back.
    function automatic real amplifier(input real x);
        real odd, square;
        odd = (x > x_sat) ? x_sat : (x < -x_sat) ? -x_sat : x;
        square = (x * x > x_sat * x_sat) ? x_sat * x_sat : x * x;
        return a1 * odd + a3 * odd * odd * odd + a2 * square;
    endfunction

    // Detector's DC transfer: TLINE above the baseline against the gate amplitude, linear in
    // the amplitude squared between table points (exact in the square-law part), held past
    // the last point.
    function automatic real detector_step(input real amplitude);
        real power;
        int k;
        power = amplitude * amplitude;
        if (power <= det_amp[1] * det_amp[1])
            return det_step[1] * power / (det_amp[1] * det_amp[1]);
        for (k = 2; k <= TABLE; k++)
            if (power <= det_amp[k] * det_amp[k])
                return det_step[k - 1] + (det_step[k] - det_step[k - 1])
                    * (power - det_amp[k - 1] * det_amp[k - 1])
                    / (det_amp[k] * det_amp[k] - det_amp[k - 1] * det_amp[k - 1]);
        return det_step[TABLE];
    endfunction

    function automatic real relax(input real state, input real target, input real dt, input real tau);
        return target + (state - target) * $exp(-dt / tau);
    endfunction

    // SIGNAL PATH, at every input sample and noise draw
    task signal;
        real now, dt, x, y, gate;
        now = $realtime * 1e-9;
        dt = now - t_signal;
        t_signal = now;

        // enable: dead time, then one time constant
        if (en !== 1'b1 || now < t_enable + en_delay_s)
            on = 0.0;
        else if (on < 1.0)
            on = (now - t_enable - en_delay_s > 40.0 * en_tau_s) ? 1.0
                : 1.0 - $exp(-(now - t_enable - en_delay_s) / en_tau_s);

        x = rfin + noise_v;
        if (tap_in_on)
            x = x * tap_in_gain;
        y = on * amplifier(x);
        if (tap_out_on)
            y = y * tap_out_gain;
        // Relaxing toward the mean of the last two samples keeps the coupling's phase right at
        // 2.45 GHz; toward the new sample alone it would cost 0.03 dB with a 100 MHz edge.
        y_low = relax(y_low, 0.5 * (y + y_last), dt, low_tau);
        y_last = y;
        y_now = y - y_low;

        // Detector gate while a tap is on; x is shunted otherwise. The delay between the pins
        // is left out here.
        if (reading) begin
            gate = (tap_in_on ? att_in * match * x : 0.0) + (tap_out_on ? att_out * y_now : 0.0);
            envelope = relax(envelope, gate * gate, dt, ENVELOPE_TAU_NS * 1e-9);
        end
        rfout <= #(delay_s * 1e9) y_now;
    endtask

    // SLOW STATE, every SLOW_STEP_NS: detector, TLINE and supply current
    task slow;
        real target;
        if (!reading)
            envelope = envelope * envelope_decay;
        if (en === 1'b1 && det_en === 1'b1) begin
            target = det_base_v + detector_step($sqrt(2.0 * envelope));
            det_state = target + (det_state - target) * det_decay;
            tline = det_state + (tline - det_state) * tline_decay;
        end
        else begin
            det_state = 0.0;
            tline = tline * tline_decay;
        end
        idd = on * idd_mission_a + ((en === 1'b1 && det_en === 1'b1) ? idd_test_a : 0.0);
    endtask

    // TIME 0
    initial begin
        read_params();
        if (!$value$plusargs("mekra_seed=%d", seed))
            seed = 1;
        x_sat = $sqrt(a1 / (3.0 * -a3));
        noise_sigma = $sqrt(BOLTZMANN * T0 * SOURCE_OHM * 10.0 ** (nf_db / 10.0)
                            / (2.0 * NOISE_STEP_NS * 1e-9))
            / ($sin(PI * F0 * NOISE_STEP_NS * 1e-9) / (PI * F0 * NOISE_STEP_NS * 1e-9));
        low_tau = 1.0 / (2.0 * PI * low_edge_hz);
        envelope_decay = $exp(-SLOW_STEP_NS / ENVELOPE_TAU_NS);
        det_decay = $exp(-SLOW_STEP_NS * 1e-9 / det_tau_s);
        tline_decay = $exp(-SLOW_STEP_NS * 1e-9 / tline_tau_s);
        noise_v = 0.0;
        on = 0.0;
        t_signal = 0.0;
        t_enable = 0.0;
        y_low = 0.0;
        envelope = 0.0;
        det_state = 0.0;
        y_now = 0.0;
        y_last = 0.0;
        rfout = 0.0;
        tline = 0.0;
        idd = 0.0;
        loaded = 1;
    end

    // EVENTS
    always @(en or det_en or sel_in or sel_out) begin
        if (en === 1'b1 && en_was !== 1'b1)
            t_enable = $realtime * 1e-9;
        en_was = en;
        tap_in_on = (sel_in === 1'b1);
        tap_out_on = (sel_out === 1'b1);
        reading = (en === 1'b1 && det_en === 1'b1 && (tap_in_on || tap_out_on));
        if (loaded)
            signal();
    end

    always #(NOISE_STEP_NS) if (loaded) begin
        noise_v = noise_sigma * $dist_normal(seed, 0, 1000000) / 1.0e6;
        signal();
    end

    always @(rfin) if (loaded)
        signal();

    always #(SLOW_STEP_NS) if (loaded)
        slow();

endmodule
