* The cells of bench tap1
* rx_tap1, extracted by Magic
.subckt rx_tap1 inp inn vdd vss
.ends
