# A made-up edge for the unit tests: straight to 70 % of the swing, then an exponential tail
[models]
waveform = [
  [-0.85084381, 0],
  [-0.83388716, 0.005],
  [-0.7830172, 0.02],
  [-0.72389219, 0.05],
  [-0.64345972, 0.1],
  [-0.48259479, 0.2],
  [-0.32172986, 0.3],
  [-0.16086493, 0.4],
  [0, 0.5],
  [0.16086493, 0.6],
  [0.32172986, 0.7],
  [0.51740521, 0.8],
  [0.65623908, 0.85],
  [0.85191443, 0.9],
  [1.1864236, 0.95],
  [1.6286208, 0.98],
  [1.96313, 0.99],
  [2.2976392, 0.995],
  [2.6321484, 1],
]
