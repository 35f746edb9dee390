* CODES AT 128
* both ladders at the same mid-scale code, as during calibration
xcode_msb logic_high code_msb vccd logic_drive
xcode_low logic_low code_low vccd logic_drive
