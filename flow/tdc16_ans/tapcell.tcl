# ans_tap_1 at most 14 um from every diffusion, as the platform places its own tap
tapcell \
  -distance 14 \
  -tapcell_master ans_tap_1
