(seaglass_rx_ami

    (Description "Seaglass-rx line-side receiver: front end from the pad, clocked T/H terms and sub-ADCs, from the block runs of one corner.")

    (Reserved_Parameters
        (AMI_Version (Usage Info) (Type String) (Value "7.1") (Description "IBIS-AMI version."))
        (Init_Returns_Impulse (Usage Info) (Type Boolean) (Value True) (Description "AMI_Init returns the channel with the front end."))
        (GetWave_Exists (Usage Info) (Type Boolean) (Value True) (Description "AMI_GetWave applies the clocked terms."))
        (Max_Init_Aggressors (Usage Info) (Type Integer) (Value 0) (Description "Aggressor rows are filtered as the victim."))
    )

    (Model_Specific
        (parameter_file (Usage In) (Type String) (Value "model_parameters.txt") (Description "Model parameter file of the corner."))
        (codes_file (Usage In) (Type String) (Value "codes.txt") (Description "Codes that the logic trained."))
        (pad_file (Usage In) (Type String) (Value "pad_records.txt") (Description "Pad and T/H records of the step runs."))
        (output (Usage In) (Type String) (List "held" "quantised") (Default "held") (Description "Held value at the T/H output, or the sub-ADC output as 10 mV per half LSB."))
    )
)
