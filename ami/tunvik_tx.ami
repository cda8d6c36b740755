(tunvik_tx

    (Description "Tunvik TX FFE: pre, main and post taps one bit apart, weighted -pre/128, main/128 and -post/128 of the full swing, as the logic's codes set the driver's tail DACs.")

    (Reserved_Parameters
        (AMI_Version (Usage Info) (Type String) (Value "7.1") (Description "IBIS-AMI version of this file."))
        (Init_Returns_Impulse (Usage Info) (Type Boolean) (Value True) (Description "AMI_Init returns the impulse matrix filtered by the FFE."))
        (GetWave_Exists (Usage Info) (Type Boolean) (Value True) (Description "AMI_GetWave filters the waveform by the FFE."))
        (Use_Init_Output (Usage Info) (Type Boolean) (Value False) (Description "The FFE does not adapt, so the time-domain path needs nothing from AMI_Init's output."))
        (Max_Init_Aggressors (Usage Info) (Type Integer) (Value 0) (Description "AMI_Init filters every row it is given, victim and aggressors alike."))
        (Ignore_Bits (Usage Info) (Type Integer) (Value 0) (Description "Nothing adapts inside the model."))
        (Modulation (Usage Info) (Type String) (Value "NRZ") (Description "Two levels."))
    )

    (Model_Specific
        (pre (Usage In) (Type Integer) (Range 0 0 16) (Description "Pre tap code in units of the 128: its pair is cross-wired, so the tap is -pre/128 on the next bit. The logic also keeps pre at most 48 - post."))
        (main (Usage In) (Type Integer) (Range 120 80 128) (Description "Main tap code in units of the 128, the tap main/128. The default is the logic's reset code."))
        (post (Usage In) (Type Integer) (Range 0 0 48) (Description "Post tap code in units of the 128: its pair is cross-wired, so the tap is -post/128 on the last bit. The null pair takes the rest of the 128 and carries no signal."))
    )
)
