# Behavioural model of the transmit filter
