# Model hid an asynchronous clear

The first model copied AQ, WEQ and DQ into the access 0.45 ns after the clock edge and used that copy for the whole pulse. A copy of sram_ctrl with `or negedge RST_N` on its register block, the slip that the RTL's comment warns of, then gave 0 failures on the logic bench, although its reset during a write clears DQ while the write drivers still drive it.

The model now takes AQ and WEQ when SEL rises and checks them again at SAE and at the end of the pulse, and a write stores DQ as it stands when the pulse ends. An address that moves under an open row spoils the old and the new word. With that model the asynchronous copy gave 14 failures, the planted CEQ fault 539 and the design 0 (benches/logic.py, run by hand on copies of the tree).
