# Status state field

## 1 Failure

The status register placed the sequencer's 4-bit internal state in bits 8 to 5, against the register map's 3-bit state field in bits 7 to 5. A host reading bits 7 to 5 saw the locked state (9) as 1.

## 2 Cause

The sequencer has twelve internal states, and the read mux concatenated the state variable as it was.

## 3 Fix

The status register now reads a 3-bit code of the state groups (off, bias, reload, calibration, acquisition, locked, failed, reference lost), listed in the datasheet of the logic.
