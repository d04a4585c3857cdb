(paceq_rx
    (Description "1.6 Gb/s NRZ receive lane on SKY130: partial analog equaliser, 3-tap half-rate DFE and its training logic")
    (Reserved_Parameters
        (AMI_Version (Usage Info) (Type String) (Value "8.0") (Description "IBIS-AMI version"))
        (Init_Returns_Impulse (Usage Info) (Type Boolean) (Value True)
            (Description "Init returns the impulse response through the equaliser at the trained code, with the trained DFE taps at their cursors"))
        (GetWave_Exists (Usage Info) (Type Boolean) (Value True)
            (Description "GetWave runs the equaliser, DFE, slicers and training logic bit by bit"))
        (Ignore_Bits (Usage Info) (Type Integer) (Value 128)
            (Description "Bits while the front end and the DFE history fill after Init's training"))
        (Supporting_Files (Usage Info) (Type String)
            (List "paceq_rx_tt.params" "paceq_rx_ss_hot.params" "paceq_rx_ss_cold.params" "paceq_rx_ff_cold.params")
            (Description "Corner data from the transistor runs, read from the DLL_Path folder or else from the library's own folder"))
        (DLL_Path (Usage In) (Type String) (Value "")
            (Description "Folder of the executable model, passed by the simulator"))
    )
    (Model_Specific
        (corner (Usage In) (Type String) (Corner "tt" "ss_hot" "ff_cold")
            (Description "Transistor corner of the IBIS corner: typ tt, min ss_hot, max ff_cold"))
        (corner_name (Usage In) (Type String) (List "ibis" "tt" "ss_hot" "ss_cold" "ff_cold") (Default "ibis")
            (Description "A corner by name in place of the IBIS corner; ss_cold (1.71 V, -40 C) has no IBIS column"))
        (eq_code (Usage Out) (Type Integer) (Range 0 0 15)
            (Description "Equaliser gain code chosen by training"))
        (dfe_tap1 (Usage Out) (Type Integer) (Range 0 -31 31)
            (Description "DFE tap 1 code; its step is in the corner data"))
        (dfe_tap2 (Usage Out) (Type Integer) (Range 0 -31 31)
            (Description "DFE tap 2 code"))
        (dfe_tap3 (Usage Out) (Type Integer) (Range 0 -31 31)
            (Description "DFE tap 3 code"))
        (level (Usage Out) (Type Integer) (Range 0 0 127)
            (Description "Error slicers' level code, about half the eye's upper level"))
        (instant_ps (Usage Out) (Type Float) (Range 0 -1000000 1000000)
            (Description "Sampling instant found by Init, in ps from the start of the bit at the channel input"))
        (trained (Usage Out) (Type Integer) (Range 1 0 1)
            (Description "1 when training reached tracking with the eye open, else 0, with the reason in Init's message"))
    )
)
