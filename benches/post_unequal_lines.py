import measure
import post_offset


def main():
    measure.report("vos_uv", abs(post_offset.offset("lines").averaged) * 1e6)


if __name__ == "__main__":
    measure.run(main)
