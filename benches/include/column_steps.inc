* column steps of 1 to 5 unit steps, one a row, from cycle 15 to just after the row ends
vcol col_source 0 pwl(0 {base}
+ {t_row0 + 1*row + 15*cycle} {base} {t_row0 + 1*row + 15*cycle + 10n} {base + 1*unit_step}
+ {t_row0 + 1*row + 47*cycle + 50n} {base + 1*unit_step} {t_row0 + 1*row + 47*cycle + 60n} {base}
+ {t_row0 + 2*row + 15*cycle} {base} {t_row0 + 2*row + 15*cycle + 10n} {base + 2*unit_step}
+ {t_row0 + 2*row + 47*cycle + 50n} {base + 2*unit_step} {t_row0 + 2*row + 47*cycle + 60n} {base}
+ {t_row0 + 3*row + 15*cycle} {base} {t_row0 + 3*row + 15*cycle + 10n} {base + 3*unit_step}
+ {t_row0 + 3*row + 47*cycle + 50n} {base + 3*unit_step} {t_row0 + 3*row + 47*cycle + 60n} {base}
+ {t_row0 + 4*row + 15*cycle} {base} {t_row0 + 4*row + 15*cycle + 10n} {base + 4*unit_step}
+ {t_row0 + 4*row + 47*cycle + 50n} {base + 4*unit_step} {t_row0 + 4*row + 47*cycle + 60n} {base}
+ {t_row0 + 5*row + 15*cycle} {base} {t_row0 + 5*row + 15*cycle + 10n} {base + 5*unit_step}
+ {t_row0 + 5*row + 47*cycle + 50n} {base + 5*unit_step} {t_row0 + 5*row + 47*cycle + 60n} {base})
rcol col_source col 1k
ccol col 0 1.5p
