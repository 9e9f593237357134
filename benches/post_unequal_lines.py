import measure
import post_offset


def main():
    lines = post_offset.offset("lines")
    measure.report("vos_uv", abs(lines.averaged) * 1e6)
    measure.report("tap_step_mv", lines.tap_step * 1e3)


if __name__ == "__main__":
    measure.run(main)
