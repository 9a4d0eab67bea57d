// =============================================================================
// alrix_plant_pkg.sv       Behavioural loop around the control logic
// =============================================================================

`timescale 1ns / 1fs

package alrix_plant_pkg;

    localparam int BANDS       = 32;
    localparam int PUMP_CODES  = 8;
    localparam real WINDOW_END = 0.30;    // V, control window margin from either rail

    // -------------------------------------------------------------------------
    // Plant file
    // -------------------------------------------------------------------------

    localparam string NAMES[15] = '{"vdd", "fref", "divide", "band_low", "band_high", "shape", "amp_trip",
                                    "icp", "r1", "c1", "c2", "r3", "c3", "window", "offset"};

    function automatic int expected_count(string name);
        case (name)
            "band_low", "band_high": return BANDS;
            "icp":                   return PUMP_CODES;
            "shape":                 return 4;
            "vdd", "fref", "divide", "amp_trip", "r1", "c1", "c2", "r3", "c3", "window", "offset":
                                     return 1;
            default:                 return 0;
        endcase
    endfunction

    function automatic string strip_comment(string line);
        for (int index = 0; index < line.len(); index++)
            if (line.getc(index) == "#")
                return line.substr(0, index - 1);
        return line;
    endfunction

    function automatic bit is_blank(byte character);
        return character == " " || character == "\t" || character == "\n" || character == "\r";
    endfunction

    function automatic void split(string line, ref string tokens[$]);
        int first;
        tokens.delete();
        first = -1;
        for (int index = 0; index <= line.len(); index++) begin
            if (index == line.len() || is_blank(line.getc(index))) begin
                if (first >= 0)
                    tokens.push_back(line.substr(first, index - 1));
                first = -1;
            end else if (first < 0)
                first = index;
        end
    endfunction

    // Decimal with optional sign, fraction and exponent, nothing else
    function automatic bit is_number(string token);
        int index, digits;
        index  = 0;
        digits = 0;
        if (index < token.len() && (token.getc(index) == "+" || token.getc(index) == "-"))
            index++;
        while (index < token.len() && token.getc(index) >= "0" && token.getc(index) <= "9") begin
            index++;
            digits++;
        end
        if (index < token.len() && token.getc(index) == ".") begin
            index++;
            while (index < token.len() && token.getc(index) >= "0" && token.getc(index) <= "9") begin
                index++;
                digits++;
            end
        end
        if (digits == 0)
            return 1'b0;
        if (index < token.len() && (token.getc(index) == "e" || token.getc(index) == "E")) begin
            index++;
            if (index < token.len() && (token.getc(index) == "+" || token.getc(index) == "-"))
                index++;
            digits = 0;
            while (index < token.len() && token.getc(index) >= "0" && token.getc(index) <= "9") begin
                index++;
                digits++;
            end
            if (digits == 0)
                return 1'b0;
        end
        return index == token.len();
    endfunction

    class Plant;

        real vdd, fref, divide;
        real band_low[BANDS], band_high[BANDS];
        real shape[4];
        real amp_trip;
        real icp[PUMP_CODES];
        real r1, c1, c2, r3, c3;
        real window, offset;

        function Plant copy();
            Plant twin = new;
            twin.vdd       = vdd;
            twin.fref      = fref;
            twin.divide    = divide;
            twin.band_low  = band_low;
            twin.band_high = band_high;
            twin.shape     = shape;
            twin.amp_trip  = amp_trip;
            twin.icp       = icp;
            twin.r1        = r1;
            twin.c1        = c1;
            twin.c2        = c2;
            twin.r3        = r3;
            twin.c3        = c3;
            twin.window    = window;
            twin.offset    = offset;
            return twin;
        endfunction

        // Oscillator frequency. Outside the control window the frequency is
        // held at the window's end, where the varactor and pump stop tracking.
        function real shape_at(real vctrl);
            real v;
            v = vctrl < WINDOW_END ? WINDOW_END : vctrl > vdd - WINDOW_END ? vdd - WINDOW_END : vctrl;
            return ((shape[0] * v + shape[1]) * v + shape[2]) * v + shape[3];
        endfunction

        function real frequency(int band, real vctrl);
            return band_low[band] + (band_high[band] - band_low[band]) * shape_at(vctrl);
        endfunction

        function void shift(real hertz);
            for (int band = 0; band < BANDS; band++) begin
                band_low[band]  += hertz;
                band_high[band] += hertz;
            end
        endfunction

        // Tuning range of every band scaled about its frequency at vdd/2
        function void scale_gain(real factor);
            real middle, span, share;
            share = shape_at(vdd / 2);
            for (int band = 0; band < BANDS; band++) begin
                middle          = frequency(band, vdd / 2);
                span            = factor * (band_high[band] - band_low[band]);
                band_low[band]  = middle - share * span;
                band_high[band] = band_low[band] + span;
            end
        endfunction

        // Parses one file. Returns an empty string, or the first error found.
        function string load(string path);
            int    file, count, line_number;
            string line, name, problem;
            string tokens[$];
            real   values[$];
            bit    seen[string];

            file = $fopen(path, "r");
            if (file == 0)
                return $sformatf("cannot open %s", path);

            line_number = 0;
            while (!$feof(file)) begin
                line = "";
                if ($fgets(line, file) == 0)
                    break;
                line_number++;
                split(strip_comment(line), tokens);
                if (tokens.size() == 0)
                    continue;
                name = tokens.pop_front();
                values.delete();
                foreach (tokens[index]) begin
                    if (!is_number(tokens[index])) begin
                        $fclose(file);
                        return $sformatf("%s line %0d: '%s' is not a number", path, line_number, tokens[index]);
                    end
                    values.push_back(tokens[index].atoreal());
                end
                count = expected_count(name);
                if (count == 0)
                    problem = $sformatf("unknown name '%s'", name);
                else if (seen.exists(name))
                    problem = $sformatf("'%s' given twice", name);
                else if (values.size() != count)
                    problem = $sformatf("'%s' needs %0d numbers, not %0d", name, count, values.size());
                else
                    problem = "";
                if (problem != "") begin
                    $fclose(file);
                    return $sformatf("%s line %0d: %s", path, line_number, problem);
                end
                seen[name] = 1'b1;
                store(name, values);
            end
            $fclose(file);

            foreach (NAMES[index])
                if (!seen.exists(NAMES[index]))
                    return $sformatf("%s: '%s' is missing", path, NAMES[index]);
            return check();
        endfunction

        // Values that no circuit could have
        function string check();
            real start, finish;
            if (vdd <= 2 * WINDOW_END || fref <= 0)
                return "vdd and fref must be positive, vdd above 0.6 V";
            if (divide != 32)
                return "divide must be 32: the chain is a divide-by-2 and four TSPC stages";
            if (amp_trip != $floor(amp_trip) || amp_trip < 0 || amp_trip > 32)
                return "amp_trip must be a whole code from 0 to 32";
            if (r1 <= 0 || c1 <= 0 || c2 <= 0 || r3 <= 0 || c3 <= 0 || window <= 0)
                return "filter values and window must be positive";
            if (offset >= 0.5 / fref || offset <= -0.5 / fref)
                return "offset must lie within half a reference period";
            foreach (icp[code])
                if (icp[code] <= 0)
                    return "pump currents must be positive";
            foreach (band_low[band])
                if (band_low[band] <= 0 || band_high[band] <= band_low[band])
                    return $sformatf("band %0d must rise from band_low to band_high", band);
            start  = ((shape[0] * WINDOW_END + shape[1]) * WINDOW_END + shape[2]) * WINDOW_END + shape[3];
            finish = shape_at(vdd - WINDOW_END);
            if (start > 1e-6 || start < -1e-6 || finish > 1 + 1e-6 || finish < 1 - 1e-6)
                return "shape must be 0 at 0.30 V and 1 at vdd - 0.30 V";
            return "";
        endfunction

        function void store(string name, real values[$]);
            case (name)
                "vdd":       vdd      = values[0];
                "fref":      fref     = values[0];
                "divide":    divide   = values[0];
                "amp_trip":  amp_trip = values[0];
                "r1":        r1       = values[0];
                "c1":        c1       = values[0];
                "c2":        c2       = values[0];
                "r3":        r3       = values[0];
                "c3":        c3       = values[0];
                "window":    window   = values[0];
                "offset":    offset   = values[0];
                "band_low":  foreach (band_low[index])  band_low[index]  = values[index];
                "band_high": foreach (band_high[index]) band_high[index] = values[index];
                "shape":     foreach (shape[index])     shape[index]     = values[index];
                "icp":       foreach (icp[index])       icp[index]       = values[index];
                default: ;
            endcase
        endfunction

    endclass

    // -------------------------------------------------------------------------
    // Loop filter
    // -------------------------------------------------------------------------

    // One trapezoidal step of the R1-C1, C2, R3-C3 filter with the pump current
    // held over the step. Nodes are C1, cp_out and vctrl.
    function automatic void filter_step(Plant plant, real step, real current, ref real node[3]);
        real g1, g3, a[3][3], m[3][4], factor, solved[3];
        g1 = 1.0 / plant.r1;
        g3 = 1.0 / plant.r3;
        a = '{'{-g1 / plant.c1, g1 / plant.c1, 0.0},
              '{g1 / plant.c2, -(g1 + g3) / plant.c2, g3 / plant.c2},
              '{0.0, g3 / plant.c3, -g3 / plant.c3}};

        for (int row = 0; row < 3; row++) begin
            m[row][3] = node[row];
            for (int column = 0; column < 3; column++) begin
                m[row][column] = (row == column ? 1.0 : 0.0) - 0.5 * step * a[row][column];
                m[row][3] += 0.5 * step * a[row][column] * node[column];
            end
        end
        m[1][3] += step * current / plant.c2;

        // Gaussian elimination; the matrix is diagonally dominant, so no pivoting
        for (int pivot = 0; pivot < 3; pivot++)
            for (int row = pivot + 1; row < 3; row++) begin
                factor = m[row][pivot] / m[pivot][pivot];
                for (int column = pivot; column < 4; column++)
                    m[row][column] -= factor * m[pivot][column];
            end
        for (int row = 2; row >= 0; row--) begin
            solved[row] = m[row][3];
            for (int column = row + 1; column < 3; column++)
                solved[row] -= m[row][column] * solved[column];
            solved[row] /= m[row][row];
        end

        // The pump output cannot leave the rails
        foreach (node[index])
            node[index] = solved[index] < 0 ? 0 : solved[index] > plant.vdd ? plant.vdd : solved[index];
    endfunction

endpackage
