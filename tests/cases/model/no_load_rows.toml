# Limits case: no load-bench row of the converter
kind = "analog"

[[spec]]
name = "startup"
cell = "esk_conv"
figure = "startup.settle_us"
max = 20
