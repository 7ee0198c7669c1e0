// expected outputs of each row cycle (p pixel, o offset, g gain; h high, l low, d dual)
function automatic int row_cycles(byte gain);
    return gain == "d" ? 96 : 48;
endfunction

function automatic logic [10:0] expected(int cycle, byte kind, byte gain, bit first);
    logic sel_x, load_x, rst_b_x, p1e_x, p1_x, p2_x, p1l_x, p2l_x, tlo_x, thi_x, strobe_x;
    int last, sampled;
    last = row_cycles(gain) - 1;
    sampled = last - 1;
    sel_x = kind == "p";
    load_x = sel_x;
    rst_b_x = kind == "p" && (cycle < 15 || cycle > sampled) && !(first && cycle < 5);
    p1e_x = cycle <= 11 || cycle == last;
    p1_x = cycle <= 12;
    p2_x = cycle >= 14 && cycle <= sampled;
    p1l_x = cycle <= (gain == "h" ? 10 : 12);
    p2l_x = (gain == "l" && cycle >= 14 && cycle <= 46) || (gain == "d" && cycle >= 48 && cycle <= 94);
    tlo_x = (kind == "o" && cycle <= sampled) || (kind == "g" && cycle <= 14);
    thi_x = kind == "g" && cycle >= 16 && cycle <= sampled;
    strobe_x = cycle == 46 || (gain == "d" && cycle == 94);
    return {sel_x, load_x, rst_b_x, p1e_x, p1_x, p2_x, p1l_x, p2l_x, tlo_x, thi_x, strobe_x};
endfunction

// mode code of a gain (x is the spare code, which keeps the previous row's mode)
function automatic logic [1:0] mode_code(byte gain);
    case (gain)
        "h": return 2'b00;
        "l": return 2'b01;
        "d": return 2'b10;
        default: return 2'b11;
    endcase
endfunction
