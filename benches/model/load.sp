* SUPPLY
vdd vdd 0 {vdd}
vss vss 0 0

* LOAD BETWEEN TWO PORTS
* The collector port and the buffer port, both behind DC blocks
xload col load vdd vss load
cin in col 10n
cout load out 10n
