# Bias unit width

The follower and trim DAC were first sized for a PMOS unit of 8 um by 4 um per 10 uA. The bias block delivers vbp for a unit of 24 um by 4 um, so Pa and Po ran at a third of their planned current. Pa is now 270 um (9 fingers) and Po 120 um (4 fingers), sized on the 24 um unit, and the NMOS unit is 24 um by 12 um per 10 uA.
