# rows_limits.toml  Locked rows for the row-judging tests
kind = "models"

[[corner]]
name = "tt"

[[spec]]
name = "wake"
figure = "wake.t_ready_us"
max = 2

[[spec]]
name = "wake_stretch"
figure = "wake.t_ready_us"
max = 1
stretch = true

[[spec]]
name = "job_tt"
figure = "wake.hit_15k"
min = 1
corners = ["tt"]
reason = "typical alone"
