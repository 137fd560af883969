Layout of the ramp's array
--------------------------

The figures of this section follow the first signoff run of the array.
