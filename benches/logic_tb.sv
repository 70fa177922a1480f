// Column control bench on the column model
`timescale 1ns / 1ps

module logic_tb;

    localparam int  HALF_PERIOD = 20;
    localparam int  READ_CLOCKS = 52;
    localparam real TARGET      = 2.000;

    // Photodiode drop of the bright read, V
    localparam real BRIGHT = 0.9;

    // kT/C noise of the model moves a measured gain by about 2e-4 rms, so a die
    // must lie further than this from any decision, and a measured gain must
    // match its parameters within it
    localparam real NOISE_MARGIN = 0.002;

    // Search steps: four decisions, code 0 and the last decision
    localparam int MAX_STEPS = 6;

    // Nominal trim array
    localparam real CF0_NOMINAL  = 0.961e-12;
    localparam real UNIT_NOMINAL = 5.6e-15;

    // Read timing table
    localparam int PHASES  = 8;
    localparam int SEL     = 0;
    localparam int AZ      = 1;
    localparam int CLR     = 2;
    localparam int PRE     = 3;
    localparam int SHS     = 4;
    localparam int RST_PIX = 5;
    localparam int SHR     = 6;
    localparam int AMP     = 7;

    string phase_name  [PHASES] = '{"sel", "az", "clr", "pre", "shs", "rst_pix", "shr", "amp"};
    int    phase_first [PHASES] = '{0, 0, 0, 2, 2, 18, 22, 38};
    int    phase_last  [PHASES] = '{50, 35, 0, 36, 15, 20, 34, 50};

    // Phases on the column line or the Cf plates, a dead clock between each pair
    localparam int PAIRS = 13;
    int pair_first  [PAIRS] = '{CLR, CLR, CLR, CLR, CLR, SHS, SHS, SHS, RST_PIX, RST_PIX, SHR, PRE, AZ};
    int pair_second [PAIRS] = '{PRE, SHS, RST_PIX, SHR, AMP, RST_PIX, SHR, AMP, SHR, AMP, AMP, AMP, AMP};

    // Code at which each trimmed die's gain crosses 2.000, beyond both ends too
    real crossings [34] = '{-2.0, -0.4, 0.3, 0.7, 1.3, 1.7, 2.3, 2.7, 3.3, 3.7, 4.3, 4.7, 5.3, 5.7, 6.3, 6.7,
                            7.3, 7.7, 8.3, 8.7, 9.3, 9.7, 10.3, 10.7, 11.3, 11.7, 12.3, 12.7, 13.3, 13.7,
                            14.3, 14.7, 15.4, 17.0};

    typedef struct {
        real cs;
        real cf0;
        real unit [4];
        real cp;
        real a0;
        real a_sh;
        real vos;
        int  seed;
    } die_t;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       trim_start = 1'b0;
    logic       trim_step = 1'b0;
    logic       gain_high = 1'b0;
    logic       code_load = 1'b0;
    logic [3:0] code_in = 4'd0;
    `include "column_ctrl_outputs.svh"
    real        exposure = 0.0;
    real        col;
    real        vod;

    int failures = 0;

    column_ctrl dut (.*);

    column_model column (.*);

    always #HALF_PERIOD clk = ~clk;

    function automatic void fail(input string message);
        $display("FAIL %0t: %s", $time, message);
        failures++;
    endfunction

    // Read clock monitor

    logic   phase_now    [PHASES];
    logic   phase_before [PHASES];
    int     position = -1;
    int     read_number = 0;
    longint clock_number = 0;
    longint az_fall = -10;
    longint pre_fall = -10;
    real    level_sig;
    real    level_rst;
    real    level_vod;

    always_comb begin
        phase_now[SEL]     = sel;
        phase_now[AZ]      = az;
        phase_now[CLR]     = clr;
        phase_now[PRE]     = pre;
        phase_now[SHS]     = shs;
        phase_now[RST_PIX] = rst_pix;
        phase_now[SHR]     = shr;
        phase_now[AMP]     = amp;
    end

    initial
        for (int i = 0; i < PHASES; i++)
            phase_before[i] = 1'b0;

    // Follow the read that a start request opens, independently of the sequencer
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            position <= -1;
        end else begin
            clock_number <= clock_number + 1;
            if (position < 0 || position == READ_CLOCKS - 1) begin
                position <= start ? 0 : -1;
                if (start)
                    read_number <= read_number + 1;
            end else begin
                position <= position + 1;
            end
        end
    end

    // Forget the phases of a read cut short by reset
    always @(negedge rst_n)
        for (int i = 0; i < PHASES; i++)
            phase_before[i] = 1'b0;

    function automatic string where_now();
        if (position < 0)
            return $sformatf("idle clock %0d", clock_number);
        return $sformatf("read %0d clock %0d", read_number, position);
    endfunction

    // Check each clock in its second half against the table
    always @(negedge clk) begin
        logic expected;
        int   a;
        int   b;

        for (int i = 0; i < PHASES; i++) begin
            expected = position >= phase_first[i] && position <= phase_last[i];
            if (phase_now[i] !== expected)
                fail($sformatf("%s: %s is %b, the table gives %b", where_now(), phase_name[i],
                               phase_now[i], expected));
        end
        if (busy !== (position >= 0))
            fail($sformatf("%s: busy is %b", where_now(), busy));

        // Check the dead clocks between phases, also across reads
        for (int p = 0; p < PAIRS; p++) begin
            a = pair_first[p];
            b = pair_second[p];
            if (phase_now[a] === 1'b1 && phase_now[b] === 1'b1)
                fail($sformatf("%s: %s and %s overlap", where_now(), phase_name[a], phase_name[b]));
            else if ((phase_before[a] === 1'b1 && phase_now[b] === 1'b1)
                     || (phase_before[b] === 1'b1 && phase_now[a] === 1'b1))
                fail($sformatf("%s: no dead clock between %s and %s", where_now(), phase_name[a],
                               phase_name[b]));
        end

        // Check that az opens a clock before pre, and amp rises a clock after pre falls
        if (phase_before[AZ] === 1'b1 && phase_now[AZ] === 1'b0)
            az_fall = clock_number;
        if (phase_before[PRE] === 1'b1 && phase_now[PRE] === 1'b0) begin
            pre_fall = clock_number;
            if (az_fall != clock_number - 1)
                fail($sformatf("%s: pre fell %0d clocks after az", where_now(), clock_number - az_fall));
        end
        if (phase_before[AMP] === 1'b0 && phase_now[AMP] === 1'b1 && pre_fall != clock_number - 1)
            fail($sformatf("%s: amp rose %0d clocks after pre last fell", where_now(),
                           clock_number - pre_fall));

        // Take the column levels and Vod 500 ns after amp rises. The reset level
        // is taken in the last clock of shr, not a clock after it as on the
        // transistors, because the model returns the photodiode to its exposed
        // level when shr opens.
        if (position == 17)
            level_sig = col;
        if (position == 34)
            level_rst = col;
        if (position == 50)
            level_vod = vod;

        phase_before = phase_now;
    end

    // Reads

    // Run one read from a clock's second half, ending in the second half of its
    // last clock, so that the next call starts a read back to back
    task automatic read_column(input real light, output real difference, output real output_level);
        exposure = light;
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        if (position != 0)
            fail($sformatf("%s: a start request did not open a read", where_now()));
        repeat (READ_CLOCKS - 1) @(negedge clk);
        difference = level_rst - level_sig;
        output_level = level_vod;
    endtask

    // Measure the gain as production does: a primer, a dark and a bright read
    task automatic measure_gain(output real gain);
        real difference_dark;
        real difference_bright;
        real vod_dark;
        real vod_bright;

        read_column(0.0, difference_dark, vod_dark);
        read_column(0.0, difference_dark, vod_dark);
        read_column(BRIGHT, difference_bright, vod_bright);
        if (difference_bright - difference_dark <= 0.0) begin
            fail($sformatf("bright read moved the column difference by %.6f V", difference_bright - difference_dark));
            gain = 0.0;
        end else begin
            gain = (vod_bright - vod_dark) / (difference_bright - difference_dark);
        end
    endtask

    // Dies

    function automatic real die_cf(input die_t die, input int c);
        real cf;
        cf = die.cf0;
        for (int bit_index = 0; bit_index < 4; bit_index++)
            if (((c >> bit_index) & 1) != 0)
                cf += die.unit[bit_index];
        return cf;
    endfunction

    // Gain of a die at a code, with the loss of the finite OTA gain
    function automatic real die_gain(input die_t die, input int c);
        real cf;
        real beta;
        cf = die_cf(die, c);
        beta = cf / (cf + die.cs + die.cp);
        return die.a_sh * die.cs / cf / (1.0 + 1.0 / (die.a0 * beta));
    endfunction

    // Make a die whose gain crosses 2.000 at a fractional code, with unit
    // mismatch of up to 1.5 %, A0 from 70 to 80 dB, a sample gain within 0.15 % of 1
    // and a few mV of offset
    function automatic die_t make_die(input int index, input real crossing);
        die_t die;
        int   below;
        real  cf;
        real  beta;
        real  step;

        die.cf0 = CF0_NOMINAL * (1.0 + 0.01 * $sin(1.7 * index));
        for (int bit_index = 0; bit_index < 4; bit_index++)
            die.unit[bit_index] = UNIT_NOMINAL * (1 << bit_index)
                                  * (1.0 + 0.015 * $sin(2.3 * index + 1.1 * bit_index));
        die.cp   = 0.15e-12 * (1.0 + 0.2 * $sin(0.9 * index));
        die.a0   = $pow(10.0, (75.0 + 5.0 * $sin(1.3 * index)) / 20.0);
        die.a_sh = 1.0 + 1.5e-3 * $sin(0.7 * index);
        die.vos  = 4e-3 * $sin(3.1 * index);
        die.seed = 1000 + index;

        // Place the crossing on the die's own units
        below = crossing < 0.0 ? 0 : (crossing >= 15.0 ? 14 : $rtoi($floor(crossing)));
        step  = die_cf(die, below + 1) - die_cf(die, below);
        cf    = die_cf(die, below) + (crossing - below) * step;
        die.cs = 2.0 * cf;
        for (int i = 0; i < 20; i++) begin
            beta = cf / (cf + die.cs + die.cp);
            die.cs = TARGET * cf * (1.0 + 1.0 / (die.a0 * beta)) / die.a_sh;
        end
        return die;
    endfunction

    task automatic load_die(input die_t die);
        column.set_parameter("cs", die.cs);
        column.set_parameter("cf0", die.cf0);
        column.set_parameter("dc1", die.unit[0]);
        column.set_parameter("dc2", die.unit[1]);
        column.set_parameter("dc4", die.unit[2]);
        column.set_parameter("dc8", die.unit[3]);
        column.set_parameter("cp", die.cp);
        column.set_parameter("a0", die.a0);
        column.set_parameter("a_sh", die.a_sh);
        column.set_parameter("vos", die.vos);
        column.set_parameter("seed", die.seed);
    endtask

    // Trim search

    // Find the code whose gain lies nearest 2.000, and check that the noise of a
    // measured gain cannot move the answer
    task automatic expected_trim(input int index, input die_t die, output int expected_code,
                                 output logic expected_range);
        real distance;
        real nearest;
        real second;

        expected_range = die_gain(die, 0) <= TARGET || die_gain(die, 15) > TARGET;
        if (abs_real(die_gain(die, 0) - TARGET) < NOISE_MARGIN
            || abs_real(die_gain(die, 15) - TARGET) < NOISE_MARGIN)
            fail($sformatf("die %0d: G(0) or G(15) lies within the noise of 2.000", index));

        expected_code = 0;
        nearest = 1e9;
        second = 1e9;
        for (int c = 0; c < 16; c++) begin
            distance = abs_real(die_gain(die, c) - TARGET);
            if (distance < nearest) begin
                second = nearest;
                nearest = distance;
                expected_code = c;
            end else if (distance < second) begin
                second = distance;
            end
        end
        if (!expected_range && second - nearest < NOISE_MARGIN)
            fail($sformatf("die %0d: two codes lie within the noise of each other from 2.000", index));
    endtask

    function automatic real abs_real(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    // Answer the search's requests from model reads until it is done
    task automatic run_trim(input int index, input die_t die, output int steps);
        real  gain [16];
        bit   measured [16];
        int   c;
        logic high;

        for (int i = 0; i < 16; i++)
            measured[i] = 1'b0;

        @(negedge clk);
        trim_start = 1'b1;
        @(negedge clk);
        trim_start = 1'b0;
        @(negedge clk);

        for (steps = 0; dut.search.request === 1'b1; steps++) begin
            if (steps == MAX_STEPS) begin
                fail($sformatf("die %0d: no result after %0d steps", index, steps));
                return;
            end
            if (trim_done !== 1'b0)
                fail($sformatf("die %0d: trim_done is %b while a request is open", index, trim_done));

            // Measure the code that the trim register holds
            c = int'(code);
            if (code !== dut.search.code)
                fail($sformatf("die %0d: the register holds %0d, the search presented %0d", index, code,
                               dut.search.code));
            if (!measured[c]) begin
                measure_gain(gain[c]);
                measured[c] = 1'b1;
                if (abs_real(gain[c] - die_gain(die, c)) > NOISE_MARGIN)
                    fail($sformatf("die %0d: measured gain %.6f at code %0d, its parameters give %.6f",
                                   index, gain[c], c, die_gain(die, c)));
            end

            // Decide on one gain, or on the sum of the last two codes
            if (dut.search.sum_mode === 1'b1) begin
                if (c == 0 || !measured[c - 1]) begin
                    fail($sformatf("die %0d: last decision at code %0d with code %0d unmeasured", index, c, c - 1));
                    high = 1'b0;
                end else begin
                    high = gain[c - 1] + gain[c] > 2.0 * TARGET;
                end
                $display("die %0d: sum of codes %0d and %0d, gain %.6f + %.6f, high %b", index, c - 1, c,
                         gain[c - 1], gain[c], high);
            end else begin
                high = gain[c] > TARGET;
                $display("die %0d: test code %0d, gain %.6f against %.6f from its parameters, high %b", index, c,
                         gain[c], die_gain(die, c), high);
            end

            gain_high = high;
            trim_step = 1'b1;
            @(negedge clk);
            gain_high = 1'b0;
            trim_step = 1'b0;
            @(negedge clk);
        end
    endtask

    task automatic trim_die(input int index, input real crossing);
        die_t die;
        int   expected_code;
        logic expected_range;
        int   steps;

        die = make_die(index, crossing);
        load_die(die);
        expected_trim(index, die, expected_code, expected_range);
        run_trim(index, die, steps);

        $display("die %0d: crossing at code %.2f, expected code %0d range %b, found code %0d range %b in %0d steps",
                 index, crossing, expected_code, expected_range, code, trim_range, steps);
        if (trim_done !== 1'b1)
            fail($sformatf("die %0d: trim_done is %b after the search", index, trim_done));
        if (trim_range !== expected_range)
            fail($sformatf("die %0d: trim_range is %b, expected %b", index, trim_range, expected_range));
        if (code !== expected_code[3:0])
            fail($sformatf("die %0d: found code %0d, the code nearest 2.000 is %0d", index, code, expected_code));
    endtask

    // Code load

    task automatic load_code(input logic [3:0] value);
        @(negedge clk);
        code_in = value;
        code_load = 1'b1;
        @(negedge clk);
        code_load = 1'b0;
        code_in = ~value;
        if (code !== value)
            fail($sformatf("code_load of %0d left code at %0d", value, code));
    endtask

    task automatic check_code_load;
        die_t die;
        real  gain;

        $display("logic: code_load");
        die = make_die(90, 7.5);
        load_die(die);
        for (int value = 0; value < 16; value += 3) begin
            load_code(value[3:0]);

            // Hold the code through a gain measurement with other code_in values
            measure_gain(gain);
            if (code !== value[3:0])
                fail($sformatf("code %0d loaded, %0d held after reads", value, code));
            if (abs_real(gain - die_gain(die, value)) > NOISE_MARGIN)
                fail($sformatf("loaded code %0d: measured gain %.6f, its parameters give %.6f", value, gain,
                               die_gain(die, value)));
            $display("code_load: code %0d held, gain %.6f", code, gain);
        end

        // Let code_load win over the search's first trial, and leave the search
        // open for the reset that follows
        @(negedge clk);
        trim_start = 1'b1;
        @(negedge clk);
        trim_start = 1'b0;
        code_in = 4'd3;
        code_load = 1'b1;
        @(negedge clk);
        code_load = 1'b0;
        if (code !== 4'd3)
            fail($sformatf("code_load of 3 with the search's first trial left code at %0d", code));
    endtask

    // Reset in the middle of a read

    task automatic check_idle(input string when);
        if ({sel, rst_pix, clr, az, pre, shs, shr, amp} !== 8'b0)
            fail($sformatf("%s: phases are %b, not idle", when, {sel, rst_pix, clr, az, pre, shs, shr, amp}));
        if (busy !== 1'b0 || trim_done !== 1'b0 || trim_range !== 1'b0)
            fail($sformatf("%s: busy, trim_done and trim_range are %b%b%b", when, busy, trim_done, trim_range));
        if (code !== 4'd0)
            fail($sformatf("%s: code is %b", when, code));
        if (dut.search.request !== 1'b0)
            fail($sformatf("%s: the search still requests", when));
    endtask

    task automatic reset_at(input int clock_in_read, input string when);
        real difference;
        real reference_vod;
        real output_level;

        // Take a reference read at code 0
        load_code(4'd0);
        read_column(BRIGHT, difference, reference_vod);

        // Assert rst_n between clock edges of the next read
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        repeat (clock_in_read) @(negedge clk);
        #7;
        rst_n = 1'b0;
        #1;
        check_idle($sformatf("reset %s", when));
        repeat (2) @(negedge clk);
        check_idle($sformatf("two clocks into reset %s", when));
        rst_n = 1'b1;
        repeat (2) @(negedge clk);

        // Require the next read to be whole, and the one after it to give the
        // reference Vod, because the first read after reset is discarded
        read_column(BRIGHT, difference, output_level);
        read_column(BRIGHT, difference, output_level);
        if (abs_real(output_level - reference_vod) > 1e-3)
            fail($sformatf("read after reset %s: Vod %.6f V, %.6f V before", when, output_level, reference_vod));
        repeat (2) @(negedge clk);
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 0);
        $display("logic: reset");
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (2) @(negedge clk);

        // Run reads back to back, then idle
        $display("logic: read timing over five reads back to back");
        begin
            real difference;
            real output_level;
            repeat (5) read_column(BRIGHT, difference, output_level);
        end
        repeat (4) @(negedge clk);

        // Trim dies across the range and beyond both ends
        $display("logic: trim search");
        foreach (crossings[i])
            trim_die(i, crossings[i]);

        check_code_load();

        $display("logic: reset in the middle of a read");
        reset_at(3, "in shs");
        reset_at(19, "in rst_pix");
        reset_at(36, "at the end of pre");
        reset_at(44, "in amp");

        $display("logic: reset in the middle of a trim search");
        begin
            die_t die;

            // Cut the search short after its first decision
            die = make_die(91, 4.7);
            load_die(die);
            @(negedge clk);
            trim_start = 1'b1;
            @(negedge clk);
            trim_start = 1'b0;
            @(negedge clk);
            gain_high = 1'b1;
            trim_step = 1'b1;
            @(negedge clk);
            gain_high = 1'b0;
            trim_step = 1'b0;
            repeat (2) @(negedge clk);
            if (code !== 4'd12)
                fail($sformatf("first decision high left code at %0d, not 12", code));
            #7;
            rst_n = 1'b0;
            #1;
            check_idle("reset in a trim search");
            repeat (2) @(negedge clk);
            rst_n = 1'b1;
            repeat (2) @(negedge clk);
            trim_die(91, 4.7);
        end

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
