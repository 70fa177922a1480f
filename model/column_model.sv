// Real-number column model
`timescale 1ns / 1ps

module column_model (
    input  logic       sel, rst_pix, clr, az, pre, shs, shr, amp,
    input  logic [3:0] code,
    input  real        exposure,   // photodiode drop below vpd_reset at the signal sample, V
    output real        col,        // column line, V
    output real        vod         // outp - outn, V
);

    localparam real BOLTZMANN = 1.380649e-23;
    localparam real KELVIN    = 273.15;
    localparam real STEP_NS   = 1.0;

    // Parameters in SI units, tt values that the model bench derived from the extracted core
    real vdd       = 3.3;
    real temp      = 27.0;
    real cs        = 1.99983e-12;
    real cf0       = 0.95971e-12;
    real dc1       = 5.8184e-15;
    real dc2       = 12.035e-15;
    real dc4       = 23.368e-15;
    real dc8       = 46.853e-15;
    real cp        = 0.2538e-12;
    real a0        = 6646.0;
    real slew      = 21.48e6;
    real tau       = 29.267e-9;
    real vpre      = 0.99926;
    real a_sf      = 0.82531;
    real v_sf      = 0.89795;
    real vpd_reset = 3.3;
    real a_sh      = 1.00133;
    real vos       = 0.0;
    real vod_min   = -1.9967;
    real vod_max   = 1.9967;
    real noise     = 1.0;

    // Seed of the kT/C noise, advanced by every draw in either sampling process
    // It is set at its declaration, so that a parameter file loaded at time zero keeps its seed.
    /* verilator lint_off PROCASSINIT */
    int  seed      = 1;
    /* verilator lint_on PROCASSINIT */

    // Photodiode level, sampled column levels and feedback preset
    real vpd;
    real vsig;
    real vrst;
    real preset;
    logic pd_reset;

    // Name the parameters that must be above zero, and those that must not be below it
    // Names are compared with == throughout, because Icarus 13 compiles no inside expression
    // and matches no string in a case statement.
    function automatic bit positive_parameter(input string name);
        return name == "cs" || name == "cf0" || name == "a0" || name == "slew" || name == "tau"
            || name == "a_sf" || name == "a_sh";
    endfunction

    function automatic bit not_negative_parameter(input string name);
        return name == "dc1" || name == "dc2" || name == "dc4" || name == "dc8" || name == "cp"
            || name == "noise";
    endfunction

    // Set one parameter by name
    function automatic void set_parameter(input string name, input real value);
        if (value != value || value > 1.0e300 || value < -1.0e300)
            $fatal(1, "column_model: parameter %s is not a finite number", name);
        if (name == "vdd")             vdd = value;
        else if (name == "temp")       temp = value;
        else if (name == "cs")         cs = value;
        else if (name == "cf0")        cf0 = value;
        else if (name == "dc1")        dc1 = value;
        else if (name == "dc2")        dc2 = value;
        else if (name == "dc4")        dc4 = value;
        else if (name == "dc8")        dc8 = value;
        else if (name == "cp")         cp = value;
        else if (name == "a0")         a0 = value;
        else if (name == "slew")       slew = value;
        else if (name == "tau")        tau = value;
        else if (name == "vpre")       vpre = value;
        else if (name == "a_sf")       a_sf = value;
        else if (name == "v_sf")       v_sf = value;
        else if (name == "vpd_reset")  vpd_reset = value;
        else if (name == "a_sh")       a_sh = value;
        else if (name == "vos")        vos = value;
        else if (name == "vod_min")    vod_min = value;
        else if (name == "vod_max")    vod_max = value;
        else if (name == "noise")      noise = value;
        else if (name == "seed") begin
            if (value != $floor(value) || value < 1.0 || value > 2147483647.0)
                $fatal(1, "column_model: seed %g is not a positive integer", value);
            seed = int'(value);
        end
        else
            $fatal(1, "column_model: unknown parameter %s", name);

        // Refuse values that no column can have
        if ((positive_parameter(name) && value <= 0.0)
                || (not_negative_parameter(name) && value < 0.0)
                || (name == "temp" && value <= -KELVIN))
            $fatal(1, "column_model: parameter %s = %g is out of range", name, value);
    endfunction

    // Check that a word is one decimal number
    function automatic bit is_number(input string word);
        bit digit;
        digit = 1'b0;
        for (int i = 0; i < word.len(); i++) begin
            if (word[i] >= "0" && word[i] <= "9")
                digit = 1'b1;
            else if (word[i] != "." && word[i] != "e" && word[i] != "E" && word[i] != "+" && word[i] != "-")
                return 1'b0;
        end
        return digit;
    endfunction

    // Read "name value" lines, with # comments
    // $sscanf returns -1 under Verilator once the line ends, whatever it matched, so the
    // words are counted from the strings that it filled.
    task automatic load_parameters(input string path);
        int    file;
        int    line_number;
        int    count;
        int    words;
        string line;
        string text;
        string name;
        string word;
        string rest;
        string fields[3];

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "column_model: cannot open parameter file %s", path);
        line_number = 0;
        count = 0;
        while ($fgets(line, file) != 0) begin
            line_number++;

            // Drop the comment
            text = line;
            for (int i = 0; i < line.len(); i++) begin
                if (line[i] == "#") begin
                    text = line.substr(0, i - 1);
                    break;
                end
            end

            // Take exactly a name and a number
            name = "";
            word = "";
            rest = "";
            void'($sscanf(text, "%s %s %s", name, word, rest));
            fields = '{name, word, rest};
            words = 0;
            foreach (fields[i])
                if (fields[i] != "")
                    words++;
            if (words == 0)
                continue;
            if (words != 2 || !is_number(word))
                $fatal(1, "column_model: %s line %0d is not \"name value\": %s", path, line_number, text);
            set_parameter(name, word.atoreal());
            count++;
        end
        $fclose(file);
        if (count == 0)
            $fatal(1, "column_model: %s holds no parameter", path);
        if (vod_min >= vod_max)
            $fatal(1, "column_model: %s gives vod_min %g not below vod_max %g", path, vod_min, vod_max);
        $display("column_model: %0d parameters from %s, %.4g V and %.4g C, seed %0d", count, path,
                 vdd, temp, seed);
    endtask

    // Keep a value within the output range
    function automatic real clip(input real value);
        return (value < vod_min) ? vod_min : (value > vod_max) ? vod_max : value;
    endfunction

    // Take the rms kT/C noise of one sample
    function automatic real ktc_sigma();
        return noise * $sqrt(BOLTZMANN * (temp + KELVIN) / cs);
    endfunction

    // Feedback capacitance of a trim code
    function automatic real feedback(input logic [3:0] value);
        return cf0 + (value[0] ? dc1 : 0.0) + (value[1] ? dc2 : 0.0)
            + (value[2] ? dc4 : 0.0) + (value[3] ? dc8 : 0.0);
    endfunction

    // Settled output of the charge transfer
    function automatic real transfer(input real difference, input logic [3:0] value);
        real cf;
        real gain;
        real beta;
        cf = feedback(value);
        gain = cs / cf;
        beta = cf / (cf + cs + cp);
        return gain * difference / (1.0 + 1.0 / (a0 * beta)) - preset + (1.0 + cs / cf) * vos;
    endfunction

    // Slew until the error is slew x tau, then settle with one pole
    function automatic real settling(input real start, input real settled, input real seconds);
        real step;
        real direction;
        real linear;
        real slewing;
        step = settled - start;
        direction = (step < 0.0) ? -1.0 : 1.0;
        linear = slew * tau;
        if (step * direction <= linear)
            return settled - step * $exp(-seconds / tau);
        slewing = (step * direction - linear) / slew;
        if (seconds < slewing)
            return start + direction * slew * seconds;
        return settled - direction * linear * $exp(-(seconds - slewing) / tau);
    endfunction

    // Follow the photodiode onto the column line while the row is selected
    assign vpd = pd_reset ? vpd_reset : vpd_reset - exposure;
    assign col = sel ? a_sf * vpd - v_sf : 0.0;

    // Hold the photodiode at its reset level from the reset to the reset sample
    initial pd_reset = 1'b0;
    always @(posedge rst_pix or negedge shr)
        pd_reset <= rst_pix;

    // Sample the column line when shs and shr open
    // The switch leaves a charge on Cs that follows the column level, so a sample moves by
    // a_sh per volt of column.
    // Each draw copies the module's seed in and back out. Verilator 5.046 makes a seed that
    // only $dist_normal writes into a local of the calling function, which restarts at every
    // call and so repeats one draw.
    initial vsig = 0.0;
    initial vrst = 0.0;
    always @(negedge shs) begin : sample_signal
        int state;
        state = seed;
        vsig = a_sh * col + ktc_sigma() * $dist_normal(state, 0, 1000000) / 1.0e6;
        seed = state;
    end
    always @(negedge shr) begin : sample_reset
        int state;
        state = seed;
        vrst = a_sh * col + ktc_sigma() * $dist_normal(state, 0, 1000000) / 1.0e6;
        seed = state;
    end

    // Empty the feedback capacitors in clr, and preset them to Vpre when pre opens
    initial preset = 0.0;
    always @(posedge clr or negedge pre)
        preset <= clr ? 0.0 : vpre;

    // Short the outputs in az; in amp start from the preset and settle
    initial vod = 0.0;
    always @(posedge az or posedge amp) begin : amplify
        real start;
        real settled;
        real seconds;
        if (az) begin
            vod = 0.0;
        end else begin
            start = clip(-preset);
            settled = clip(transfer(vrst - vsig, code));
            seconds = 0.0;
            vod = start;
            while (amp && !az) begin
                #(STEP_NS);
                seconds += STEP_NS * 1.0e-9;
                vod = clip(settling(start, settled, seconds));
            end
            if (az)
                vod = 0.0;
        end
    end

endmodule
