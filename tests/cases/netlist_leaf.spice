* emitter follower with its sink

.subckt buffer in out vcc vss
Xq vcc in out npnwrap $ follower
xsink out vss sink
.ends

.subckt sink top bottom
xq top vbias e npnwrap // base on the global bias node
re e bottom 2k
.ends sink
