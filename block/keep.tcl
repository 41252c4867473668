# OpenROAD's eliminate_dead_logic keeps one driver of a net and removes the other three bus
# drivers with the mux trees behind them, so every cell of our netlist is kept from it.
set_dont_touch [get_cells *]
