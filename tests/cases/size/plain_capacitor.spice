* tag on an ideal capacitor
Cc o1p mid 3p $ size:cc
