#pragma once

#include "liberty/header.h"

// ss_n40C_1v28 at 1.28 V with the header's default thresholds: 50 % delay, 20 and 80 % slew, derate 1
inline unceff::Corner plainCorner() {
  unceff::Corner corner;
  corner.name = "ss_n40C_1v28";
  corner.voltage = 1.28;
  return corner;
}
