// a hand-written register block header for tests/test_datasheet.py
//
// Register map (reset value = the design's setting)
//  addr name        bits    field          reset  meaning
//  0x00 CTRL        [0]     en             1      bias on
//                   [6:5]   rband          1      ring range band, a meaning
//                                                 that goes on
//  0x14 STATUS      (read only) [0] lock [1] lol
// The text after the map.
module regs; endmodule
