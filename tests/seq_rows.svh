// expected outputs of each row cycle (p pixel, o offset, g gain)
function automatic logic [7:0] expected(int cycle, byte kind, bit first);
    logic sel_x, load_x, rst_b_x, p1e_x, p1_x, p2_x, tlo_x, thi_x;
    sel_x = kind == "p";
    load_x = sel_x;
    rst_b_x = kind == "p" && (cycle < 15 || cycle > 46) && !(first && cycle < 5);
    p1e_x = cycle <= 11 || cycle == 47;
    p1_x = cycle <= 12;
    p2_x = cycle >= 14 && cycle <= 46;
    tlo_x = (kind == "o" && cycle <= 46) || (kind == "g" && cycle <= 14);
    thi_x = kind == "g" && cycle >= 16 && cycle <= 46;
    return {sel_x, load_x, rst_b_x, p1e_x, p1_x, p2_x, tlo_x, thi_x};
endfunction
