* OFF LOAD
* The eight shifters of the macro, inputs low as at power-up, and the wire
xload1 0 load1 load1b off vdd vddh 0 lsup
xload2 0 load2 load2b off vdd vddh 0 lsup
xload3 0 load3 load3b off vdd vddh 0 lsup
xload4 0 load4 load4b off vdd vddh 0 lsup
xload5 0 load5 load5b off vdd vddh 0 lsup
xload6 0 load6 load6b off vdd vddh 0 lsup
xload7 0 load7 load7b off vdd vddh 0 lsup
xload8 0 load8 load8b off vdd vddh 0 lsup
cwire off 0 60f

* OK LOAD
* 10 fF of wire and the input of a kit buffer in the controller
cok ok 0 10f
xokbuf ok 0 0 vdd vdd okbuf sky130_fd_sc_hd__buf_2

bokrel okrel 0 v = v(ok)/max(v(vdd), 0.2)
