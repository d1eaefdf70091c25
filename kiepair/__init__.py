# kiepair
