../description/draw_lanes_four_stages.yaml