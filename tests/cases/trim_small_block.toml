# the block design of the small trim cell, whose default code is its centre
[trims]
small = 4
