import draw
from draw import pcell


def build():
    # the op amp core's units: m7 in fingers of the unit's width, m6 in two rows
    cells = dict(
        pair=pcell("pair", "pmosHV", w="46.75u", l="0.8u", ng="5"),
        m7=pcell("m7", "pmosHV", w="170.1u", l="2u", ng="18"),
        m6=pcell("m6", "pmosHV", w="85.05u", l="2u", ng="9"),
        mb0=pcell("mb0", "pmosHV", w="28.35u", l="2u", ng="3"),
        mpu6=pcell("mpu6", "pmosHV", w="10u", l="0.4u", ng="1"),
        mirror=pcell("mirror", "nmosHV", w="10.75u", l="2u", ng="2"),
        cascode=pcell("cascode", "nmosHV", w="10.75u", l="0.5u", ng="2"),
        m5=pcell("m5", "nmosHV", w="172.8u", l="0.5u", ng="24"),
        mb1=pcell("mb1", "nmosHV", w="2u", l="2u", ng="1"),
        cc=pcell("cc", "cmim", w="31.6u", l="31.6u"),
        rg=pcell("rg", "rhigh", w="0.5u", l="7u", b="0"),
    )
    mpd = pcell("mpd", "nmosHV", w="1u", l="0.45u", ng="1")
    mpdin = pcell("mpdin", "nmosHV", w="0.3u", l="0.45u", ng="1")
    draw.two_stage(cells, pair=("DABBAD", "DBAABD"), mirror_length=2, m7=(18, 9.45), m6=(2, 9), m5=24,
                   switches=dict(inp=(mpdin, 0.3), tail=(mpdin, 0.3), first=(mpd, 1.0), xb=(mpdin, 0.3)))


def main():
    draw.begin("runab_iq_follower")
    build()
    draw.write()


if __name__ == "__main__":
    main()
