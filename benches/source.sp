* bench current with a finite output resistance
rbench vdd ibias 20meg

.include trim_pins.sp

* 1 kohm differential source at the mixer's common mode
vcmin cmin 0 dc 0.9
esp sp cmin sig 0 0.5
esn sn cmin sig 0 -0.5
rsp sp inp 500
rsn sn inn 500
