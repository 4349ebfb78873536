* Test case: a continuation line with no line to continue
+ w=10 l=0.5 M=16
