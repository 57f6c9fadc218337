* The cells of bench lane
* rx_tap1, extracted by Magic
.subckt rx_tap1 inp inn vdd vss
.ends
