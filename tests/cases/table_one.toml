# Simple solutions of Table I of the BSTJ paper on biphase switched-capacitor
# filters, as typed from the paper. Values are multiples of |m|; alpha, beta
# and epsilon are the symbols of the paper.

[LP20]
I = "0"
J = "0"
K = "1"
G = "4"

[LP11]
I = "0"
K = "0"
J = "1"
G = "2"

[LP10]
J = "0"
K = "0"
I = "1"
G = "2"

[LP02]
I = "0"
K = "0"
J = "1"
G = "1"

[LP01]
I = "0"
J = "0"
K = "0"
G = "1"

[LP00]
J = "0"
K = "0"
I = "1"
G = "1"

[BP10]
realizable = false

[BP01]
G = "0"
I = "0"
K = "0"
J = "1"

[BP00]
G = "0"
J = "0"
K = "0"
I = "1"

[HP]
G = "0"
I = "0"
J = "0"
K = "1"

["HPN and LPN"]
I = "0"
J = "0"
K = "1"
G = "2 - epsilon"

[AP]
I = "0"
K = "beta"
J = "1 - beta"
G = "1 + beta - alpha"
