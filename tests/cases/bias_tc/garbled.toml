[[spec]]
name = "quiescent"
figure = "quiescent.iq_ua"
max = "two"
