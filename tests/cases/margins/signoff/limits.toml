# rows with made-up limits for the tests of tekpeak.margins
[[spec]]
name = "eye"
figure = "lane.eye_mv"
min = 35
unit = "mV"
about = "an eye"

[[spec]]
name = "errors"
figure = "lane.errors"
max = 0
unit = "errors"
about = "errors"
