[[bench]]
name    = "model"
command = "python3 benches/model_bench.py"

[[bench]]
name = "ring"
deck = "benches/ring.sp"
post = "python3 benches/ring_post.py"
