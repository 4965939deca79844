// Testbench for az_sequencer, run with iverilog -g2012 and vvp
`timescale 1us / 1ns

module az_sequencer_tb;

    localparam ACQ_PERIODS = 2;
    localparam NORMAL_PERIODS = 12;

    // expected table, in clocks
    localparam RESET_CLOCKS = 2;
    localparam ACQ_PHI1 = 2, ACQ_GAP1 = 1, ACQ_PHI2 = 3, ACQ_GAP2 = 1, ACQ_XFER = 1, ACQ_GAP3 = 1;
    localparam NORMAL_PHI1 = 9, NORMAL_GAP1 = 1, NORMAL_PHI2 = 9, NORMAL_GAP2 = 1, NORMAL_XFER = 1, NORMAL_GAP3 = 1;
    localparam ACQ_PERIOD = 9;
    localparam NORMAL_PERIOD = 22;

    // what one clock shows
    localparam GAP = 0, RST = 1, PHI1 = 2, PHI2 = 3, XFER = 4;

    // part of the sequence an item belongs to
    localparam STARTUP = 0, ACQUISITION = 1, NORMAL = 2;

    localparam MAX_ITEMS = 2 + 6 * (ACQ_PERIODS + NORMAL_PERIODS);
    localparam MAX_CLOCKS = 4000;

    reg clk = 1'b0;
    reg por_n = 1'b0;
    wire rst, fast, phi1, phi2, xfer, fs1, fs2;

    az_sequencer #(.ACQ_PERIODS(ACQ_PERIODS)) dut (
        .clk(clk), .por_n(por_n), .rst(rst), .fast(fast), .phi1(phi1), .phi2(phi2), .xfer(xfer),
        .fs1(fs1), .fs2(fs2)
    );

    always #5 clk = ~clk;

    integer item_label [0:MAX_ITEMS-1];
    integer item_length [0:MAX_ITEMS-1];
    integer item_part [0:MAX_ITEMS-1];
    integer item_period [0:MAX_ITEMS-1];
    integer item_count;

    integer errors = 0;
    integer startups = 0;
    integer acq_checked = 0;
    integer normal_checked = 0;
    integer clocks_checked = 0;
    integer gaps_checked = 0;
    integer resets_checked = 0;
    integer total_clocks = 0;

    function string label_name(input integer label);
        case (label)
            GAP: label_name = "gap";
            RST: label_name = "rst";
            PHI1: label_name = "phi1";
            PHI2: label_name = "phi2";
            XFER: label_name = "xfer";
            default: label_name = "?";
        endcase
    endfunction

    function string where(input integer item);
        case (item_part[item])
            STARTUP: where = "start-up";
            ACQUISITION: where = $sformatf("acquisition period %0d", item_period[item]);
            default: where = $sformatf("normal period %0d", item_period[item]);
        endcase
    endfunction

    function bit is_phase(input integer label);
        is_phase = label == PHI1 || label == PHI2 || label == XFER;
    endfunction

    task fail(input string message);
        begin
            $display("az_sequencer_tb: FAIL %s (at %0d us)", message, $time);
            errors = errors + 1;
        end
    endtask

    task add_item(input integer label, input integer length, input integer part, input integer period);
        begin
            item_label[item_count] = label;
            item_length[item_count] = length;
            item_part[item_count] = part;
            item_period[item_count] = period;
            item_count = item_count + 1;
        end
    endtask

    // The list ends with the first clock of the period after the last one, so
    // that the last period is closed and measured like the others.
    task build_sequence(input integer normal_periods);
        integer period;
        begin
            item_count = 0;
            add_item(RST, RESET_CLOCKS, STARTUP, 0);
            for (period = 1; period <= ACQ_PERIODS; period = period + 1) begin
                add_item(PHI1, ACQ_PHI1, ACQUISITION, period);
                add_item(GAP, ACQ_GAP1, ACQUISITION, period);
                add_item(PHI2, ACQ_PHI2, ACQUISITION, period);
                add_item(GAP, ACQ_GAP2, ACQUISITION, period);
                add_item(XFER, ACQ_XFER, ACQUISITION, period);
                add_item(GAP, ACQ_GAP3, ACQUISITION, period);
            end
            for (period = 1; period <= normal_periods; period = period + 1) begin
                add_item(PHI1, NORMAL_PHI1, NORMAL, period);
                add_item(GAP, NORMAL_GAP1, NORMAL, period);
                add_item(PHI2, NORMAL_PHI2, NORMAL, period);
                add_item(GAP, NORMAL_GAP2, NORMAL, period);
                add_item(XFER, NORMAL_XFER, NORMAL, period);
                add_item(GAP, NORMAL_GAP3, NORMAL, period);
            end
            add_item(PHI1, NORMAL_PHI1, NORMAL, normal_periods + 1);
        end
    endtask

    task stop_on_errors;
        if (errors > 0)
            $fatal(1, "az_sequencer_tb: %0d check(s) failed", errors);
    endtask

    task check_reset_state(input string when);
        if (rst !== 1'b1 || fast !== 1'b1 || phi1 !== 1'b0 || phi2 !== 1'b0 || xfer !== 1'b0
                || fs1 !== 1'b0 || fs2 !== 1'b0)
            fail($sformatf("reset %s: rst=%b fast=%b phi1=%b phi2=%b xfer=%b fs1=%b fs2=%b, expected rst and fast only",
                           when, rst, fast, phi1, phi2, xfer, fs1, fs2));
    endtask

    // Outputs are sampled on the falling edge, half a clock after they change.
    // Clock 1 is the one that starts on the first rising edge after por_n rises.
    // With stop_after at zero the whole sequence is checked, otherwise the
    // check stops after that many clocks.
    task check_sequence(input integer normal_periods, input integer stop_after);
        integer item, clock, label, run_label, run_length, last_phase, phi1_clock, expected_period;
        bit done;
        begin
            build_sequence(normal_periods);
            item = 0;
            clock = 0;
            run_label = RST;
            run_length = 0;
            last_phase = RST;
            phi1_clock = -1;
            done = 0;
            startups = startups + 1;

            @(posedge clk);
            while (!done) begin
                @(negedge clk);
                clock = clock + 1;

                if ((rst + phi1 + phi2 + xfer) > 1) begin
                    fail($sformatf("overlap at clock %0d in %s: rst=%b phi1=%b phi2=%b xfer=%b",
                                   clock, where(run_length < item_length[item] ? item : item + 1),
                                   rst, phi1, phi2, xfer));
                end else if ((^{rst, fast, phi1, phi2, xfer, fs1, fs2}) === 1'bx) begin
                    fail($sformatf("unknown output at clock %0d: rst=%b fast=%b phi1=%b phi2=%b xfer=%b fs1=%b fs2=%b",
                                   clock, rst, fast, phi1, phi2, xfer, fs1, fs2));
                end else if (fs1 && fs2) begin
                    fail($sformatf("overlap of fs1 and fs2 at clock %0d in %s", clock, where(item)));
                end else if (fs1 !== phi1 || fs2 !== phi2) begin
                    fail($sformatf("fs1=%b fs2=%b against phi1=%b phi2=%b at clock %0d in %s",
                                   fs1, fs2, phi1, phi2, clock, where(item)));
                end else begin
                    clocks_checked = clocks_checked + 1;
                    label = rst ? RST : phi1 ? PHI1 : phi2 ? PHI2 : xfer ? XFER : GAP;

                    if (label == run_label) begin
                        run_length = run_length + 1;
                        if (run_length > item_length[item])
                            fail($sformatf("%s longer than %0d clock%s in %s", label_name(label),
                                           item_length[item], item_length[item] == 1 ? "" : "s", where(item)));
                    end else begin
                        if (run_length != item_length[item])
                            fail($sformatf("%s lasted %0d clocks in %s, expected %0d",
                                           label_name(run_label), run_length, where(item), item_length[item]));
                        if (is_phase(run_label) && is_phase(label))
                            fail($sformatf("no gap between %s and %s at clock %0d in %s",
                                           label_name(run_label), label_name(label), clock, where(item)));
                        if (run_label == GAP && is_phase(last_phase) && is_phase(label) && label != last_phase)
                            gaps_checked = gaps_checked + 1;

                        item = item + 1;
                        if (label != item_label[item])
                            fail($sformatf("order: %s after %s in %s, expected %s",
                                           label_name(label), label_name(run_label), where(item),
                                           label_name(item_label[item])));

                        if (label == PHI1) begin
                            if (phi1_clock >= 0) begin
                                expected_period = item_part[item - 1] == ACQUISITION ? ACQ_PERIOD : NORMAL_PERIOD;
                                if (clock - phi1_clock != expected_period)
                                    fail($sformatf("period of %0d clocks in %s, expected %0d",
                                                   clock - phi1_clock, where(item - 1), expected_period));
                                else if (expected_period == ACQ_PERIOD)
                                    acq_checked = acq_checked + 1;
                                else
                                    normal_checked = normal_checked + 1;
                            end
                            phi1_clock = clock;
                        end

                        if (is_phase(label))
                            last_phase = label;
                        run_label = label;
                        run_length = 1;
                    end

                    if (fast !== (item_part[item] != NORMAL))
                        fail($sformatf("fast=%b at clock %0d in %s", fast, clock, where(item)));
                end

                stop_on_errors;
                if (item == item_count - 1 || clock == stop_after)
                    done = 1;
            end
        end
    endtask

    // Each edge of por_n is placed between clock edges, as a power-on reset would be.
    task release_reset;
        begin
            @(negedge clk);
            #2 por_n = 1'b1;
        end
    endtask

    task reset_pulse(input string when);
        begin
            #1 por_n = 1'b0;
            #1 check_reset_state($sformatf("in %s did not take effect at once", when));
            repeat (3) begin
                @(negedge clk);
                check_reset_state($sformatf("held after %s", when));
            end
            stop_on_errors;
            resets_checked = resets_checked + 1;
            release_reset;
        end
    endtask

    // clock limit
    always @(posedge clk) begin
        total_clocks = total_clocks + 1;
        if (total_clocks > MAX_CLOCKS) begin
            fail($sformatf("no result after %0d clocks", MAX_CLOCKS));
            stop_on_errors;
        end
    end

    initial begin
        // power-on
        repeat (3) begin
            @(negedge clk);
            check_reset_state("at power-on");
        end
        stop_on_errors;
        release_reset;
        check_sequence(NORMAL_PERIODS, 0);
        reset_pulse("phi1 of a normal period");

        // stop in the fourth clock of phi2, normal period 2
        check_sequence(2, RESET_CLOCKS + ACQ_PERIODS * ACQ_PERIOD + NORMAL_PERIOD
                          + NORMAL_PHI1 + NORMAL_GAP1 + 4);
        reset_pulse("phi2 of a normal period");

        // stop in the second clock of phi2, acquisition period 2
        check_sequence(2, RESET_CLOCKS + ACQ_PERIOD + ACQ_PHI1 + ACQ_GAP1 + 2);
        reset_pulse("phi2 of an acquisition period");

        check_sequence(NORMAL_PERIODS, 0);

        $display("az_sequencer_tb: PASS %0d start-ups, %0d acquisition periods of %0d clocks, %0d normal periods of %0d clocks, %0d clocks without overlap, %0d gaps between phases, %0d resets in mid-period",
                 startups, acq_checked, ACQ_PERIOD, normal_checked, NORMAL_PERIOD,
                 clocks_checked, gaps_checked, resets_checked);
        $finish;
    end

endmodule
