# tdc16_ans has no clock: each sampler is clocked by its fast-line tap, and the interval that the
# converter measures is the input, so timing is judged by the bench and not by this file
current_design tdc16_ans
