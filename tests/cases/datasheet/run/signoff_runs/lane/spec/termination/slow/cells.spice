* The cells of bench termination
* rx_tap1, extracted by Magic
.subckt rx_tap1 inp inn vdd vss
.ends
