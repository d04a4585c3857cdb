(paceq_rx
    (Description "1.6 Gb/s NRZ receive lane on SKY130: partial analog equaliser, 3-tap half-rate DFE and its training logic")
    (Reserved_Parameters
        (AMI_Version (Usage Info) (Type String) (Value "7.1") (Description "IBIS-AMI version"))
        (Init_Returns_Impulse (Usage Info) (Type Boolean) (Value True) (Description "Init returns the impulse response through the equaliser at the trained code"))
        (GetWave_Exists (Usage Info) (Type Boolean) (Value True) (Description "GetWave runs the equaliser, DFE, slicers and training logic bit by bit"))
        (Ignore_Bits (Usage Info) (Type Integer) (Value 128) (Description "Bits while the front end and the DFE history fill after Init's training"))
    )
    (Model_Specific
        (corner (Usage In) (Type String) (List "tt" "ss_hot" "ss_cold" "ff_cold") (Default "tt")
            (Description "Process, voltage and temperature corner of the shipped parameter file"))
    )
)
