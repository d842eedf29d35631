# R_s chain of the transconductor sheet

# Prints the instance, wire and label lines of RS1 to RS20, which are pasted
# into transconductor.sch; the rest of that sheet is drawn by hand.
nets = ["sp"] + ["r%d" % k for k in range(2, 11)] + ["sm"] + ["r%d" % k for k in range(12, 21)] + ["sn"]
y = -100
for i in range(1, 21):
    cx = -760 + 80 * (i - 1)
    print("C {sg13g2_pr/rppd.sym} %d %d 3 0 {name=RS%d w=0.97u l=0.5u model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0.01}" % (cx, y, i))
for i in range(1, 20):
    left = -760 + 80 * (i - 1) + 30
    right = left + 20
    net = nets[i]
    if net == "sm":
        print("N %d %d 0 %d {lab=sm}" % (left, y, y))
        print("N 0 %d %d %d {lab=sm}" % (y, right, y))
    else:
        print("N %d %d %d %d {lab=%s}" % (left, y, right, y, net))
        print("C {lab_wire.sym} %d %d 3 0 {name=lr%d sig_type=std_logic lab=%s}" % (left + 10, y, i + 1, net))
