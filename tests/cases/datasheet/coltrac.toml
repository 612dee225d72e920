[[spec]]
name = "function"
figure = "convey.error_ua"
max = 3.0
unit = "uA"
about = "largest |Iz + Ix| over Ix from -200 to +200 uA, default code, over the Y range"

[[spec]]
name = "model_icarus"
figure = "model.icarus_error_ua"
max = 1.0
unit = "uA"
about = "largest |Iz of the model - Iz of the extracted circuit| over +/-200 uA, model in Icarus Verilog"
