// Plays a code stream file onto a code bus, each code at its own time after a start.

`timescale 1ns / 1fs

module code_stream #(
    parameter real START_NS = 0.0  // time of the file's t = 0
) (
    output logic [7:0] code
);

    string stream_file = "benches/data/stream.txt";
    real   start_ns    = START_NS;

    // Lines hold a time in ns and eight bits, MSB first, each written as 0s or 1s.
    initial begin : play
        int    handle, count;
        int    bits [8];
        real   time_ns;
        string line;
        logic [7:0] next;
        void'($value$plusargs("stream=%s", stream_file));
        void'($value$plusargs("start_ns=%g", start_ns));
        handle = $fopen(stream_file, "r");
        if (handle == 0) begin
            $display("stream_error = cannot open %s", stream_file);
            $fatal(1);
        end
        count = 0;
        while (!$feof(handle)) begin
            if ($fgets(line, handle) == 0)
                break;
            if (line.len() == 0 || line[0] == "*" || line[0] == "\n")
                continue;
            if ($sscanf(line, "%fn %ds %ds %ds %ds %ds %ds %ds %ds", time_ns,
                        bits[7], bits[6], bits[5], bits[4], bits[3], bits[2], bits[1], bits[0]) != 9) begin
                $display("stream_error = unreadable line: %s", line);
                $fatal(1);
            end
            for (int index = 0; index < 8; index++) begin
                if (bits[index] != 0 && bits[index] != 1) begin
                    $display("stream_error = unreadable bits: %s", line);
                    $fatal(1);
                end
                next[index] = bits[index][0];
            end
            #(start_ns + time_ns - $realtime);
            code = next;
            count++;
        end
        $fclose(handle);
        if (count < 32) begin
            $display("stream_error = %0d codes in %s", count, stream_file);
            $fatal(1);
        end
    end

endmodule
