# A smooth made-up input edge for the tests of the written normalized_driver_waveform: the Gompertz curve
# exp(-exp(-t)), which has a longer tail above 50 % than below, in units of its 20 to 80 % time with 0 at 50 %.
# Both rails are added by extending the end segments.
[models]
waveform = [
  [-1.0805683, 0],
  [-1.0293939, 0.005],
  [-0.87587087, 0.02],
  [-0.7408053, 0.05],
  [-0.60761726, 0.1],
  [-0.4263525, 0.2],
  [-0.27944767, 0.3],
  [-0.14125307, 0.4],
  [0, 0.5],
  [0.15447424, 0.6],
  [0.33627346, 0.7],
  [0.5736475, 0.8],
  [0.95345206, 0.9],
  [1.3177697, 0.95],
  [1.7893416, 0.98],
  [2.4948056, 0.995],
  [2.7299603, 1],
]
