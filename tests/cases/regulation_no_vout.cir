* no VOUT node
Vother OTHER 0 0.9
