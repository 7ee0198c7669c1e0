* two column strips side by side, as the array places them

.subckt plucol_column_pair vdd vss en vref vtlo vthi tlo thi load p1e p1 p2 p1l p2l ibias_left col_left
+ out_left ibias_right col_right out_right
xleft vdd vss ibias_left en vref vtlo vthi tlo thi load p1e p1 p2 p1l p2l col_left out_left plucol_column
xright vdd vss ibias_right en vref vtlo vthi tlo thi load p1e p1 p2 p1l p2l col_right out_right plucol_column
.ends plucol_column_pair
