import draw
from draw import pcell


def build():
    pair = pcell("pair", "pmosHV", w="46.75u", l="0.8u", ng="5")
    m7 = pcell("m7", "pmosHV", w="340.2u", l="2u", ng="18")
    m6 = pcell("m6", "pmosHV", w="283.5u", l="2u", ng="30")
    mb0 = pcell("mb0", "pmosHV", w="28.35u", l="2u", ng="3")
    mpu6 = pcell("mpu6", "pmosHV", w="10u", l="0.4u", ng="1")
    mirror = pcell("mirror", "nmosHV", w="10.75u", l="1u", ng="2")
    cascode = pcell("cascode", "nmosHV", w="10.75u", l="0.5u", ng="2")
    m5 = pcell("m5", "nmosHV", w="324u", l="0.5u", ng="45")
    mb1 = pcell("mb1", "nmosHV", w="2u", l="2u", ng="1")
    mpd = pcell("mpd", "nmosHV", w="0.3u", l="0.45u", ng="1")
    mpdin = pcell("mpdin", "nmosHV", w="0.3u", l="0.45u", ng="1")
    cc = pcell("cc", "cmim", w="29u", l="29u")
    rg = pcell("rg", "rhigh", w="0.5u", l="7u", b="0")

    draw.two_stage(dict(pair=pair, m7=m7, m6=m6, mb0=mb0, mpu6=mpu6, mirror=mirror, cascode=cascode, m5=m5,
                        mb1=mb1, cc=cc, rg=rg),
                   pair=("DABD", "DBAD"), mirror_length=1, m7=(18, 18.9), m6=(3, 30), m5=45,
                   switches=dict(inp=(mpdin, 0.3), tail=(mpdin, 0.3), first=(mpd, 0.3)))


def main():
    draw.begin("runab_opamp")
    build()
    draw.write()


if __name__ == "__main__":
    main()
