kind = "cells"
kit  = "nokit"

[[spec]]
name   = "detect_late"
figure = "ted_detect.missed_errors"
max    = 0
