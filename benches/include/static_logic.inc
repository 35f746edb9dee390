* LOGIC DRIVERS
* DC levels reach the blocks through kit buffers fed by 1 kOhm, as from a logic output
Vlogic_high logic_high_source 0 {vccd}
Rlogic_high logic_high_source logic_high 1k
Rlogic_low logic_low 0 1k
.subckt logic_drive in out vccd
xbuffer in 0 0 vccd vccd out sky130_fd_sc_hd__buf_2
.ends logic_drive
.subckt code_drive in out vccd
Rsource in buffer_in 1k
xbuffer buffer_in 0 0 vccd vccd out sky130_fd_sc_hd__buf_2
.ends code_drive
