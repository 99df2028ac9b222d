kind = "models"

[[spec]]
name = "recovery"
figure = "pulse.recovery_mv"
at = {vdd5 = [4.5, 5.5
max = 10
