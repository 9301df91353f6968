cell = "lossy_integrator"

[targets
margin = 0.9
