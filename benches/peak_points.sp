* placeholder until model/efficiency_map.py writes the map's points
.control
set peak_count = 1
set peak_vin = ( 0.5 )
set peak_load = ( 1.5e-6 )
.endc
