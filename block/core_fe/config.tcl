# ---------------------------------------------------------------------------
# config.tcl : floorplan, power grid and placement of core_fe
# ---------------------------------------------------------------------------
set design          core_fe

# floorplan (um), core edges on the site grid
set die_area        {0 0 49.92 23.52}
set core_area       {2.40 2.94 47.52 20.58}
set pin_layers      {hor Metal3 ver Metal2}

# power grid (um)
set rail_width      0.30
set strap_layers    {Metal4 Metal5}
set strap_width     {Metal4 1.20 Metal5 1.20}
set strap_pitch     {Metal4 15.36 Metal5 11.76}
set strap_offset    {Metal4 4.80 Metal5 2.94}

# cells
set fill_cell       JU_FILL1

# placement
set place_density   0.45
set route_layers    {Metal2 Metal5}

# timing path simulated again by ngspice
set check_path      {start tap15}
