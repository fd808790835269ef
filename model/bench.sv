module track_hold_bench;
    timeunit 1s;
    timeprecision 1fs;

    logic tick = 1'b0;
    logic clk = 1'b1;
    logic adc_switching = 1'b0;
    real signal = 0.5;
    real source_resistance = 1e3;
    real vout;
    real c;
    real adc_top;
    logic p1;
    logic p1a;
    logic p2;

    track_hold_model model (.*);

    // bench clock and file layout
    localparam real PI = 3.14159265358979323846;
    localparam real PERIOD = 200e-9;
    localparam real RAMP = 100e-12;
    localparam real ROW_STEP = 20e-12;
    localparam int WARM_UP = 16;

    string plusargs[string];
    int out_file;
    bit sine;
    bit adc;
    real amplitude;
    real phase = 0.0;
    real read_before = 0.0;
    int samples;
    int cycles;
    real levels[$];

    // bench times in whole ticks
    function automatic int ticks(real t);
        int count = int'(t / model.DT);
        if (count * model.DT - t > 1e-6 * model.DT || t - count * model.DT > 1e-6 * model.DT)
            $fatal(1, "the time step %g s does not divide the bench time %g s", model.DT, t);
        return count;
    endfunction

    // 0 before start, 1 after start + width
    function automatic real ramp(real t, real start, real width);
        if (t <= start)
            return 0.0;
        if (t >= start + width)
            return 1.0;
        return (t - start) / width;
    endfunction

    function automatic bit blank(byte character);
        return character inside {" ", "\t", "\n", "\r"};
    endfunction

    function automatic string trimmed(string text);
        int first = 0;
        int last = text.len() - 1;
        while (first <= last && blank(text[first]))
            first++;
        while (last >= first && blank(text[last]))
            last--;
        return first > last ? "" : text.substr(first, last);
    endfunction

    function automatic int digits_from(string text, inout int index);
        int count = 0;
        while (index < text.len() && text[index] >= "0" && text[index] <= "9") begin
            index++;
            count++;
        end
        return count;
    endfunction

    // one finite number
    // check the form here, because $sscanf's %f reads "--1" as 0 and "1e" as 1
    function automatic bit parse_real(string text, output real value);
        string number = trimmed(text);
        int index = 0;
        int digits;
        value = 0.0;
        if (number.len() > 0 && number[0] inside {"+", "-"})
            index++;
        digits = digits_from(number, index);
        if (index < number.len() && number[index] == ".") begin
            index++;
            digits += digits_from(number, index);
        end
        if (digits == 0)
            return 1'b0;
        if (index < number.len() && number[index] inside {"e", "E"}) begin
            index++;
            if (index < number.len() && number[index] inside {"+", "-"})
                index++;
            if (digits_from(number, index) == 0)
                return 1'b0;
        end
        if (index != number.len())
            return 1'b0;
        value = number.atoreal();

        // value - value is 0 only for a finite value
        return value - value == 0.0;
    endfunction

    // digits only, since $sscanf's %d takes x and z as digits
    function automatic bit parse_count(string text, output int value);
        value = 0;
        if (text.len() < 1 || text.len() > 9)
            return 1'b0;
        foreach (text[index])
            if (text[index] < "0" || text[index] > "9")
                return 1'b0;
        value = text.atoi();
        return 1'b1;
    endfunction

    // take every argument from the command line, since $value$plusargs cannot tell an unknown name
    task automatic read_plusargs();
        int file;
        int character;
        int index = 0;
        string argument = "";
        file = $fopen("/proc/self/cmdline", "r");
        if (file == 0)
            $fatal(1, "cannot read /proc/self/cmdline to check the plusargs");
        character = $fgetc(file);
        while (character != -1) begin
            if (character != 0) begin
                argument = {argument, string'(8'(character))};
            end else begin
                if (index > 0)
                    take_plusarg(argument);
                index++;
                argument = "";
            end
            character = $fgetc(file);
        end
        $fclose(file);
    endtask

    task automatic take_plusarg(string argument);
        int equals = -1;
        string name;
        if (argument.len() < 2 || argument[0] != "+")
            $fatal(1, "'%s' is not a plusarg, the bench takes +NAME=VALUE only", argument);

        // runtime options of the simulator itself
        if (argument.len() > 11 && argument.substr(0, 10) == "+verilator+")
            return;

        foreach (argument[index])
            if (equals < 0 && argument[index] == "=")
                equals = index;
        if (equals < 0)
            $fatal(1, "plusarg %s has no value, write +NAME=VALUE", argument);
        name = argument.substr(1, equals - 1);
        if (plusargs.exists(name))
            $fatal(1, "plusarg +%s given twice", name);
        plusargs[name] = argument.substr(equals + 1, argument.len() - 1);
    endtask

    task automatic allow(string mode, string names[$]);
        bit known;
        foreach (plusargs[name]) begin
            known = 1'b0;
            foreach (names[index])
                if (names[index] == name)
                    known = 1'b1;
            if (!known)
                $fatal(1, "unknown plusarg +%s for +mode=%s", name, mode);
        end
    endtask

    function automatic string required(string name);
        if (!plusargs.exists(name) || plusargs[name] == "")
            $fatal(1, "missing plusarg +%s=...", name);
        return plusargs[name];
    endfunction

    function automatic int positive_count(string name);
        int value;
        if (!parse_count(required(name), value) || value < 1)
            $fatal(1, "+%s=%s is not a positive whole number", name, plusargs[name]);
        return value;
    endfunction

    function automatic real positive_real(string name);
        real value;
        if (!parse_real(required(name), value) || value <= 0.0)
            $fatal(1, "+%s=%s is not a positive number", name, plusargs[name]);
        return value;
    endfunction

    // the source behind vin, 1 kOhm as in the benches unless +source is given
    task automatic source_plusarg();
        if (plusargs.exists("source"))
            source_resistance = positive_real("source");
    endtask

    function automatic bit adc_plusarg();
        if (!plusargs.exists("adc"))
            return 1'b0;
        if (plusargs["adc"] != "0" && plusargs["adc"] != "1")
            $fatal(1, "+adc=%s must be 0 or 1", plusargs["adc"]);
        return plusargs["adc"] == "1";
    endfunction

    task automatic open_out(string names[$]);
        string path = required("out");
        out_file = $fopen(path, "w");
        if (out_file == 0)
            $fatal(1, "cannot write the output file %s", path);
        foreach (names[index])
            $fwrite(out_file, " %s", pad(names[index]));
        $fwrite(out_file, "\n");
    endtask

    // names as wrdata pads them
    function automatic string pad(string name);
        string text = name;
        while (text.len() < 15)
            text = {text, " "};
        return text;
    endfunction

    task automatic read_levels(string path);
        int file;
        int number = 0;
        string line;
        real level;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot read the levels file %s", path);
        while ($fgets(line, file) > 0) begin
            number++;
            if (trimmed(line) == "")
                continue;
            if (!parse_real(line, level))
                $fatal(1, "levels file %s line %0d: '%s' is not a finite number", path, number, trimmed(line));
            levels.push_back(level);
        end
        $fclose(file);
        if (levels.size() == 0)
            $fatal(1, "the levels file %s holds no level", path);
    endtask

    // no NaN in the files
    task automatic require_finite(string name, real value, real t);
        if (value - value != 0.0)
            $fatal(1, "%s is %g at %g s, not a finite number", name, value, t);
    endtask

    // one model step from the present inputs
    task automatic advance();
        #(model.DT / 2.0) tick = 1'b1;
        #(model.DT / 2.0) tick = 1'b0;
    endtask

    // step bench stimulus
    task automatic run_step();
        int last = ticks(650e-9);
        int row = ticks(ROW_STEP);
        int first_fall = ticks(100e-9 + RAMP / 2.0);
        int rise = ticks(200e-9 + RAMP / 2.0);
        int measured_fall = ticks(300e-9 + RAMP / 2.0);
        real t;
        real clock;
        allow("step", '{"mode", "out", "source"});
        source_plusarg();
        open_out('{"time", "v(vout)", "v(c)", "v(clk)"});
        adc_switching = 1'b0;
        for (int k = 0; k <= last; k++) begin
            t = k * model.DT;
            if (k % row == 0) begin
                clock = model.vdd * (1.0 - ramp(t, 100e-9, RAMP) + ramp(t, 200e-9, RAMP) - ramp(t, 300e-9, RAMP));
                require_finite("vout", vout, t);
                require_finite("c", c, t);
                $fwrite(out_file, " %.8e  %.8e  %.8e  %.8e \n", t, vout, c, clock);
            end
            if (k < last) begin
                clk = k < first_fall || (k >= rise && k < measured_fall);
                signal = 0.5 + 0.8 * ramp(t, 201e-9, 1e-9);
                advance();
            end
        end
    endtask

    // one held value a period, read as the ADC's switch leaves in the next track, or with
    // +before that long ahead of the next track
    // the signal column is the signal as p1a falls
    task automatic run_periods(int periods, int warm_up);
        int period_ticks = ticks(PERIOD);
        int track_ticks = ticks(PERIOD / 2.0);
        int read_ticks = read_before > 0.0 ? period_ticks - ticks(read_before) : period_ticks + model.TICKS_ADC_LEAVE;
        int last = (periods - 1) * period_ticks + read_ticks;
        int period;
        int held;
        real t;
        real reference = 0.0;
        logic p1a_before;
        open_out('{"sample", "v(signal)", "v(held)"});
        adc_switching = adc;
        for (int k = 0; k <= last; k++) begin
            period = k / period_ticks;
            held = (k - read_ticks) / period_ticks;
            if (k >= read_ticks && (k - read_ticks) % period_ticks == 0 && held >= warm_up) begin
                require_finite("the held value", adc ? adc_top : vout, k * model.DT);
                $fwrite(out_file, " %.8e  %.8e  %.8e \n", real'(held - warm_up), reference, adc ? adc_top : vout);
            end
            if (k < last) begin
                t = k * model.DT;
                clk = k % period_ticks < track_ticks;
                if (sine)
                    signal = 0.9 + amplitude * $sin(2.0 * PI * cycles / samples * t / PERIOD + phase * PI / 180.0);
                else
                    signal = levels[period < periods ? period : periods - 1];
                p1a_before = p1a;
                advance();
                if (p1a_before && !p1a)
                    reference = signal;
            end
        end
    endtask

    task automatic run_sine();
        int warm_up = WARM_UP;
        allow("sine", '{"mode", "out", "samples", "cycles", "amplitude", "adc", "source", "phase", "warmup", "before"});
        samples = positive_count("samples");
        cycles = positive_count("cycles");
        amplitude = positive_real("amplitude");
        adc = adc_plusarg();
        source_plusarg();

        // phase in degrees at t = 0, as SPICE's sin source takes it
        if (plusargs.exists("phase") && !parse_real(required("phase"), phase))
            $fatal(1, "+phase=%s is not a number", plusargs["phase"]);
        if (plusargs.exists("warmup"))
            warm_up = positive_count("warmup");

        // a held value is read in hold, after p2 has closed S3
        if (plusargs.exists("before")) begin
            read_before = positive_real("before");
            if (read_before >= PERIOD / 2.0 - model.t_p2)
                $fatal(1, "+before=%s does not leave the read in hold after p2 rises", plusargs["before"]);
        end
        sine = 1'b1;
        run_periods(warm_up + samples, warm_up);
    endtask

    task automatic run_levels();
        allow("levels", '{"mode", "out", "levels", "adc", "source"});
        read_levels(required("levels"));
        adc = adc_plusarg();
        source_plusarg();
        sine = 1'b0;
        run_periods(levels.size(), 0);
    endtask

    initial begin
        string mode;
        read_plusargs();
        mode = required("mode");
        case (mode)
            "step": run_step();
            "sine": run_sine();
            "levels": run_levels();
            default: $fatal(1, "+mode=%s is not step, sine or levels", mode);
        endcase
        $fclose(out_file);
        $finish;
    end

endmodule
